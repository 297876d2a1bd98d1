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

Every figure below is from the schematic (no block is drawn yet), simulated by `signoff run signoff/tokstop.toml` in a clean clone on 2026-12-19. The range is the spread over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot); offset is the sigma of 30 mismatch samples at tt.

RESULTS_TABLE

The design walk at tt is plotted in `doc/walk_tt.png`, drawn by `doc/plot_walk.py` from the files of one `make walk` run (schematic).

![walk at tt](doc/walk_tt.png)

## Use

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, GNU make, and `signoff`, the sign-off command installed on the design machines. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

Run the walk bench, the main job, at the typical corner (or `CORNER=ss_cold` and so on):

    make walk

Run the measurement tests and then `signoff run` whole on each configuration in `signoff/`:

    make check

`make check` ends on a line that counts the test suite and each configuration as passed or failed. The other benches run alone as `make ac`, `noise`, `clamp`, `offset`, `power`, `startup` and `echo`.

## Layout of the project

| path | contents |
|---|---|
| `spice/` | one subcircuit a block: `tia`, `postamp`, `threshold_dac`, `comparator`, `bias`, and the top level `tokstop` |
| `benches/` | ngspice decks of the channel benches and of each block, and the common channel fixture |
| `measure/` | edge times, the walk table and residual, the echo windows and the DAC code check, run as the benches' post scripts |
| `tests/` | tests of `measure/`, their written inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the specification's limits and the list of open items |
| `doc/` | design review, design notes and the walk plot |

CI runs `.ci/run`, which installs what it uses and then runs `make check`. WALL_TIME
