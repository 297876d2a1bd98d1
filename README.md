# tokstop

tokstop is one receiver channel of a pulsed time-of-flight lidar in IHP SG13G2, built from sg13_lv devices for 1.14 to 1.26 V and -40 to 85 C. Detector current enters at `iin`, and three CMOS timing edges leave for an external TDC: `stop1` when the echo rises through the low threshold Vth_L, `stop3` when it falls back through Vth_L, and `stop2` when it rises through the high threshold Vth_U. The channel clips gracefully, so the width from stop1 to stop3 keeps growing with amplitude over the whole 1:5,000 range from 2 uA to 10 mA. Walk is removed in the time domain: a Walk_vs_Width table built from 13 calibration amplitudes maps the measured width of each echo to its stop1 correction.

```
          +-----+ cmim +-----------------+ outp  +---------------+     +------------+ out  -> stop1
 iin --+--| tia |--||--| postamp         |---+---| threshold_dac |-----| comparator | outb -> stop3
       |  +-----+      |  stage 1        |   |   |  low (code_l) |     |    low     |
 2 pF  |  +-----+ cmim |  stage 2        |   |   +---------------+     +------------+
 photo |  | tia |--||--|  (rppd loads)   |---+
 diode |  |dummy|      +-----------------+ outn  +---------------+     +------------+
       |  +-----+                            +---| threshold_dac |-----| comparator | out  -> stop2
       |  2 pF cmim at the dummy's input         |  high (code_u)|     |    high    |
       |                                         +---------------+     +------------+
  bias: beta multiplier with start-up, mirrors and references for every block
```

## Results

RESULTS_HERE

## Drawn core

The two comparators and their threshold DACs are the drawn core, drawn once each by `layout/core.py` with the kit's PCells and placed twice. The comparator's input pair and first limiter are common-centroid (ABBA in two rows, dummies at the ends) with interleaved load halves; each DAC array is common-centroid by bit with dummies at its ends, and the two R_B are interdigitated. `make layout` writes the GDS to `build/gds/`, and `make extracted` extracts both cells with `signoff extract` and merges each extracted device's parallel fingers (`layout/merge_fingers.py`), which keeps the channel transients near their schematic speed. Every channel bench simulates the merged extraction of both cells with their wiring capacitance; the TIA, post-amp and bias are schematic. No GDS or extracted netlist is committed.

| cell | area (um2) | MOS devices, schematic | MOS fingers, extracted | MOS devices, merged (with dummies) |
|---|---|---|---|---|
| `comparator` | 5009 | 25 | 123 | 27 |
| `threshold_dac` | 41293 | 59 | 567 | 61 |

![drawn core](doc/core.png)

The picture (`klayout -zz -r doc/plot_core.py` after `make layout`, with `KLAYOUT_PATH` as in the Makefile) shows the threshold DAC above the comparator; the comparator is enlarged about eight times to the DAC's width.

## Use

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, GNU make, and `signoff`, the sign-off command installed on the design machines. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

Build the drawn core and its merged extraction first, then run the walk bench, the main job, at the typical corner (or `CORNER=ss_cold` and so on):

    make extracted
    make walk

Build the drawn core, run the measurement tests and then `signoff run` whole on each configuration in `signoff/`:

    make check

`make check` ends on a line that counts the core build, the test suite and each configuration as passed or failed, after the open items, the wall time and the CPU time of every run. The other benches run alone as `make ac`, `noise`, `clamp`, `offset`, `power`, `startup`, `echo` and `weak_echo`. `make -j7 crossings` runs each block's bench and the `ac`, `clamp` and `startup` benches once at the ten crossed corners of `benches/crossings.toml`, outside CI, with a log a bench in `build/`.

The channel holds no logic: the DAC codes are static pins, so no logic bench, reset test or OpenROAD flow applies.

## Layout of the project

| path | contents |
|---|---|
| `spice/` | one subcircuit a block: `tia`, `postamp`, `threshold_dac`, `comparator`, `bias`, and the top level `tokstop` |
| `layout/` | the drawing script of the drawn core and the finger merge of its extraction |
| `benches/` | ngspice decks of the channel benches and of each block, the common channel fixture, and the crossed corners |
| `measure/` | edge times, the walk table and residual, the echo windows and overload recovery, the weak echo and the DAC code check, run as the benches' post scripts |
| `tests/` | tests of `measure/` and of the finger merge, their written inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations of the channel (`tokstop.toml`) and the drawn core (`core.toml`), the specification's limits and the list of open items |
| `doc/` | design review, design notes, the walk plot and the drawn core |

CI_HERE
