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

Every figure below comes from one clean-clone run of `.ci/run` (`make check`) on 2026-12-20 (a second run of the final commit gave the same figures), at the five corners of the specification (tt at 1.2 V and 27 C, ss and ff at 1.14 V and 1.26 V, each at -40 C and 85 C). Every channel bench simulates the comparator and the threshold DAC from their extracted layouts (capacitance only, fingers merged) and the TIA, post-amp and bias from the schematic, so each channel figure is marked "extracted core" here; the sign-off tables say "schematic" for a row while any block in it is a schematic.

| figure | specification | tt | ss_cold | ss_hot | ff_cold | ff_hot | bench |
|---|---|---|---|---|---|---|---|
| transimpedance at the low comparator input (kOhm) | >= 40 | 60.6 | 64.7 | 64.1 | 56.7 | 52.2 | `ac` |
| bandwidth with 2 pF (MHz) | >= 150 | 255 | 250 | 227 | 282 | 219 | `ac` |
| TIA loop phase margin (deg) | >= 55 | 73.1 | 69.5 | 74.1 | 71.8 | 79.8 | `ac` |
| Vth_L at code 28 (mV) | 45 to 67 (own) | 55.9 | 59.1 | 58.0 | 53.6 | 55.1 | `ac` |
| Vth_U at code 50 (mV) | 320 to 480 (own) | 395 | 416 | 408 | 379 | 387 | `ac` |
| DAC codes within tolerance, of 14 | 14 (own) | 14 | 14 | 14 | 14 | 14 | `ac` |
| input-referred noise to 1 GHz (nA rms) | <= 200 | 103.3 | 89.1 | 101.0 | 101.5 | 103.2 | `noise` |
| input peak at 10 mA (V) | <= 1.32 | 1.088 | 1.043 | 1.149 | 1.012 | 1.125 | `clamp` |
| table amplitudes with one stop1 and one stop3, of 13 | 13 | 13 | 13 | 13 | 13 | 13 | `walk` |
| rising width steps, of 12 | 12 | 12 | 12 | 12 | 12 | 12 | `walk` |
| residual walk after the table (ps) | <= 50 at tt | 7.16 | 11.28 | 7.59 | 7.17 | 4.27 | `walk` |
| walk before compensation, 2 uA to 10 mA (ps) | printed | 1944 | 1981 | 2080 | 1841 | 2114 | `walk` |
| correct echo windows, of 7 | 7 | 7 | 7 | 7 | 7 | 7 | `echo` |
| stop1 shift of a 2 uA echo after an overload (ps) | printed | -15.7 | -25.2 | -30.4 | -6.7 | -8.9 | `echo` |
| start-up from a held core (us) | <= 10 | 0.012 | 0.013 | 0.018 | 0.008 | 0.011 | `startup` |
| start-up branch share at the end (%) | <= 1 | 0.14 | 0.19 | 0.08 | 0.27 | 0.15 | `startup` |
| idle power (mW) | <= 16 at tt | 8.63 | | | | | `power` |
| model stop1 delay against the transistors, largest of 13 table amplitudes (ps, model) | <= 40 at tt | 14.94 | | | | | `model` |
| model transimpedance at the low comparator input (kOhm, model) | >= 40 at tt (own) | 60.34 | | | | | `model` |

Mismatch, fixed seeds, same run:

| figure | specification | result | bench |
|---|---|---|---|
| comparator offset sigma, one comparator alone, extracted, 30 samples | <= 3 mV | 2.08 mV (tt), 2.00 mV (ss_cold), 2.21 mV (ff_hot) | `comparator_offset` (`signoff/core.toml`) |
| low comparator offset sigma in its threshold network, extracted core, 30 samples at tt | <= 3 mV | 2.52 mV | `offset` |
| high comparator offset sigma in its threshold network, extracted core, 30 samples at tt | <= 3 mV | 2.39 mV | `offset` |
| 2 uA echo with exactly one stop1 and one stop3, 10 samples each at tt, ss_cold, ff_hot | every sample (own row) | 30 of 30; narrowest width 2.58 ns (ff_hot) | `weak_echo` |
| the same at ff_hot with 1.14 V, 10 samples | every sample (own row) | 10 of 10; narrowest width 2.50 ns | `weak_echo` |
| DAC alone, largest DNL over codes 0 to 63, extracted, nominal | <= 0.5 LSB (own row) | 0.0016 (tt), 0.0019 (ss_cold), 0.0015 (ff_hot) | `dac_block` (`signoff/core.toml`) |

`signoff run signoff/core.toml` gave SIGNOFF PASS (DRC, LVS, extraction, both rows and the layout fault). `signoff run signoff/tokstop.toml` gave SIGNOFF PASS: all 22 rows met, and all five planted faults caught (`clamp_gate_to_vdd` on `input_clamp`, `dac_bits_swapped` on `dac_codes`, `startup_cut` on `bias_startup`, the last at the -40 C corners only, as the design notes explain, and the TIA's R_F at half its length, `rf_half` on `transimpedance` with 26.2 to 32.4 kOhm and `rf_half_model` on the model's own transimpedance row with 30.4 kOhm). The stretch row `residual_walk_temperature` was measured at 203.5 ps against 100 ps; it gates nothing and stands in `signoff/pending` with its analysis. Residual walk binds at tt alone; the other corners use their own table. The stop1 shift after an overload is the largest of the two 2 uA echoes that follow the 10 mA and 1 mA echoes; after each corner's table it leaves +3.6 to +14.6 ps. Ten crossed corners were run once outside CI with `make crossings`; `doc/design_review.rst` gives their results. `doc/datasheet.md` is generated from the same run. Not run in CI: the block benches (`tia_block`, `postamp_block`, `bias_block`, `comparator_block`), which no row uses, the channel benches at the crossed corners, and the model at any corner but tt.

The walk at tt is plotted in `doc/walk_tt.png` by `python3 doc/plot_walk.py RUN_FOLDER` from the edge files of the walk run at tt (extracted core). Its caption names the run, and `make datasheet` draws it again with the other plots.

![walk at tt](doc/walk_tt.png)

## Model

`model/tokstop.sv` is a real-number SystemVerilog model of the channel with timed edges, run in Icarus Verilog. Detector current (`iin`, a real in amperes) drives the 2 pF, 20 Ohm photodiode into a model of the TIA (its input node with the clamp, the amplifier's static law from a dc sweep into one pole, R_F, and an input capacitance whose Miller part goes with the amplifier's own gain, so it leaves in overload). The TIA output reaches the post-amp gates through the coupling high-pass and a biquad for the dummy TIA's own motion, each post-amp stage is its static law into two poles and a zero, and each threshold network is a gain with its high-pass less the threshold `code * LSB`. Each comparator output (out and outb of each comparator) is a path of three stage laws, each into its own lag, and switches a fixed delay after the third stage crosses the output inverter's level. `stop1`, `stop2` and `stop3` are timed edges placed between the model's 1 ps steps.

No fitted number is committed. The `model` and `model_walk` benches simulate the blocks at their corner through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, the drawn core extracted and every block biased by the `bias` block, and `model/fit.py` writes `tokstop_params.svh` in the run folder:

| deck | blocks | what the model takes from it |
|---|---|---|
| `model/decks/tia.sp` | signal and dummy TIA, loaded by the post-amp | amplifier and clamp laws (dc sweep to 12 mA), input capacitance and output pole (ac), the coupling and the dummy's motion (ac), the overload recovery (0.3, 1 and 10 mA echoes) |
| `model/decks/postamp.sp` | post-amp, loaded by both threshold networks and comparators | each stage's static law (3 ns steps), poles and zero (ac, then the small steps), threshold network gain and high-pass (ac) |
| `model/decks/comparator.sp` | both threshold DACs and comparators, in four runs | each stage's static law (dc sweeps, fine through the trip), the LSB at codes 28 and 50, each output's time constants and delay (ramps from rest to 30 to 650 mV at 0.05 to 2.4 mV/ps) |

The block runs and the transistor echoes run side by side, one ngspice thread and one run folder each, four at a time. `make model` runs the `model` bench at tt (`CORNER=` another corner) and `make model-walk` the `model_walk` bench; both need `make extracted` first, which `make model-walk` does itself.

Agreement with the transistor channel at tt, from the `model` bench of the run above (transistor echoes as in `walk`, drawn core extracted; delay from the half-height point of the echo's rise to stop1, width from stop1 to stop3):

| amplitude (uA) | stop1 delay, transistors (ps) | stop1 delay, model (ps) | difference (ps) | width, transistors (ns) | width, model (ns) |
|---|---|---|---|---|---|
| 2 | 1898.0 | 1913.0 | +14.9 | 3.03 | 2.99 |
| 4.067 | 1354.1 | 1352.1 | -1.9 | 3.96 | 4.01 |
| 8.27 | 1002.3 | 994.5 | -7.8 | 4.55 | 4.64 |
| 16.818 | 749.0 | 738.4 | -10.5 | 4.97 | 5.10 |
| 34.2 | 558.5 | 548.6 | -9.9 | 5.32 | 5.47 |
| 69.545 | 411.0 | 404.5 | -6.5 | 5.92 | 5.96 |
| 141.421 | 294.7 | 292.5 | -2.2 | 7.60 | 7.56 |
| 287.583 | 202.1 | 203.9 | +1.8 | 10.77 | 10.75 |
| 584.804 | 127.9 | 132.9 | +5.0 | 13.01 | 13.14 |
| 1189.21 | 68.3 | 75.8 | +7.5 | 13.36 | 13.49 |
| 2418.27 | 20.7 | 29.9 | +9.2 | 13.59 | 13.72 |
| 4917.59 | -16.9 | -6.7 | +10.2 | 13.76 | 13.90 |
| 10000 | -46.4 | -35.8 | +10.6 | 13.89 | 14.03 |

The largest stop1 difference is 14.94 ps against the specification's 40 ps, and the model's own midband transimpedance is 60.34 kOhm against 60.6 kOhm on transistors.

The `model_walk` bench characterises the blocks again at -40, 27 and 85 C (tt process), runs the model at 116 amplitudes from 2 uA to 10 mA at each, and applies the 27 C Walk_vs_Width table of the 13 table amplitudes to all three; widths outside the table take its end entry. At 27 C the table leaves 7.2 ps. At -40 C it leaves 180.8 ps (at 10 mA) and at 85 C 203.5 ps (at 446 uA), so the stretch row (100 ps) is not met and stands in `signoff/pending`. At 85 C the stop1 of echoes from 2 to 30 uA comes 120 to 130 ps later than the 27 C table gives for its width, and the steep part of the width curve (the onset of the overload stretch, near 300 to 500 uA) moves, so the table maps those widths to the wrong delays; at -40 C the largest echoes come early.

The same bench applies the 27 C table of a channel whose low comparator has no offset to the model with +9 mV and -9 mV of input offset on that comparator (3 sigma of the specification's 3 mV). The residual reaches 170.8 ps with +9 mV, at the weakest echoes, whose crossing moves most with the threshold, and 45.9 ps with -9 mV. So a table made on one channel does not carry over, at the weakest echoes, to a channel whose offset is 9 mV away. No row binds these two figures.

![residual walk over temperature](doc/residual_temp.png)

## Drawn core

The two comparators and their threshold DACs are the drawn core, drawn once each by `layout/core.py` with the kit's PCells and placed twice. The comparator's input pair and first limiter are common-centroid (ABBA in two rows, dummies at the ends) with interleaved load halves; each DAC array is common-centroid by bit with dummies at its ends, and the two R_B are interdigitated. `make layout` writes the GDS to `build/gds/`, and `make extracted` extracts both cells with `signoff extract` and merges each extracted device's parallel fingers (`layout/merge_fingers.py`), which keeps the channel transients near their schematic speed. Every channel bench simulates the merged extraction of both cells with their wiring capacitance; the TIA, post-amp and bias are schematic. No GDS or extracted netlist is committed.

| cell | area (um2) | MOS devices, schematic | MOS fingers, extracted | MOS devices, merged (with dummies) |
|---|---|---|---|---|
| `comparator` | 5009 | 25 | 123 | 27 |
| `threshold_dac` | 41293 | 59 | 567 | 61 |

![drawn core](doc/core.png)

The picture (`klayout -zz -r doc/plot_core.py` after `make layout`, with `KLAYOUT_PATH` as in the Makefile) shows the threshold DAC above the comparator; the comparator is enlarged about seven times to the DAC's width.

## Use

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout with its Python module (the drawing script and the core picture), Magic and Netgen (used by `signoff` for extraction and LVS), Python 3 with numpy and pytest (matplotlib for the plots and the datasheet), Icarus Verilog 13 (`iverilog` and `vvp`, for the model), GNU make, and `signoff`, the sign-off command installed on the design machines. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

Build the drawn core and its merged extraction first, then run the walk bench, the main job, at the typical corner (or `CORNER=ss_cold` and so on):

    make extracted
    make walk

Build the drawn core, run the measurement tests and then `signoff run` whole on each configuration in `signoff/`:

    make check

`make check` ends on a line that counts the core build, the test suite and each configuration as passed or failed, after the open items, the wall time and the CPU time of every run. The other benches run alone as `make ac`, `noise`, `clamp`, `offset`, `power`, `startup`, `echo`, `weak_echo` and `model`, and `make model-walk` runs the `model_walk` bench at tt (about 22 minutes on 8 cores). `make -j7 crossings` runs each block's bench and the `ac`, `clamp` and `startup` benches once at the ten crossed corners of `benches/crossings.toml`, outside CI, with a log a bench in `build/`.

`make datasheet` writes `doc/datasheet.md` and its plots (`doc/zt.png`, `noise.png`, `offset.png`, `residual_temp.png` and `walk_tt.png`) from the outputs of `signoff run` on both configurations in `build/signoff/`. Where a run's `report.json` is missing it first builds the drawn core and makes that run, which takes about 35 minutes on 8 cores for `signoff/tokstop.toml`.

The channel holds no logic: the DAC codes are static pins, so no logic bench, reset test or OpenROAD flow applies.

## Layout of the project

| path | contents |
|---|---|
| `spice/` | one subcircuit a block: `tia`, `postamp`, `threshold_dac`, `comparator`, `bias`, and the top level `tokstop` |
| `layout/` | the drawing script of the drawn core and the finger merge of its extraction |
| `benches/` | ngspice decks of the channel benches and of each block, the common channel fixture, and the crossed corners |
| `model/` | the real-number model, its testbench, the block decks that characterise it, and the fit and bench scripts of `model` and `model_walk` |
| `measure/` | edge times, the walk table and residual, the echo windows and overload recovery, the weak echo and the DAC code check, run as the benches' post scripts, and the readers of sign-off run outputs |
| `tests/` | tests of `measure/`, of the model and its fit, of the datasheet generator and of the finger merge, their written inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations of the channel (`tokstop.toml`) and the drawn core (`core.toml`), the specification's limits and the list of open items |
| `doc/` | design review, design notes, the datasheet with its generator, the plots with theirs, and the drawn core |

CI runs `.ci/run`, which installs what it uses and then runs `make check`. Two clean-clone runs on 2026-12-20 with the model, with identical figures, took 2043 s and 1771 s of wall time on 8 cores, and their simulations used 10834 s and 9364 s of CPU time (user and system). The `model_walk` bench alone takes about 22 minutes and 75 minutes of CPU time, so a run can pass the 30 minutes aimed at, and a 2-core machine needs at least 80 to 90 minutes of its 2 hours. Earlier clean-clone runs before the model took 1097 s and 1430 s.
