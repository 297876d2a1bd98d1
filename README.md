# tokstop

tokstop is one receiver channel of a pulsed time-of-flight lidar in IHP SG13G2, built from sg13_lv devices for 1.14 to 1.26 V and -40 to 85 C. Detector current enters at `iin`, and three CMOS timing edges leave for an external TDC: `stop1` when the echo rises through the low threshold Vth_L, `stop3` when it falls back through Vth_L, and `stop2` when it rises through the high threshold Vth_U. The channel clips gracefully, so the width from stop1 to stop3 keeps growing with amplitude over the whole 1:5,000 range from 2 uA to 10 mA. Walk is removed in the time domain: a Walk_vs_Width table built from 13 calibration amplitudes maps the measured width of each echo to its stop1 correction.

The channel is built for the conditions of a lidar pixel. A baseline hold keeps the couplings from taking charge while an overload lasts, so a weak echo 50 ns after a 10 mA return is still ranged. The dummy TIA's capacitor returns to the detector's own return pin `ret`, so a bump on that return reaches both TIAs alike. An ambient light loop, on while `alc` is high, sinks the DC of background light at the TIA input and follows a change of light within microseconds. The hold stays off at power-up until the bias has built the thresholds.

```
          +-----+ cmim +-----------------+ outp  +---------------+     +------------+ out  -> stop1
 iin --+--| tia |--||--| postamp         |---+---| threshold_dac |-----| comparator | outb -> stop3
       |  +-----+  |   |  stage 1        |   |   |  low (code_l) |     |    low     |
 2 pF  |  +-----+  |   |  stage 2        |   |   +-------^-------+     +------------+
 photo |  | tia |--||--|  (rppd loads)   |---+           | hold
 diode |  |dummy|  |   +--------^--------+ outn  +-------v-------+     +------------+
   |   |  +-----+  |            | hold       +---| threshold_dac |-----| comparator | out  -> stop2
  ret  |  2 pF cmim from the dummy's input       |  high (code_u)|     |    high    | outb -+
       |  to ret   |                             +---------------+     +------------+       |
       +-----------+-- alc: ambient light loop, senses both tia outputs     hold <----------+
  bias: beta multiplier with start-up, mirrors and references for every block, arm for the hold
  hold: also trips on the post-amp outputs (outp, outn) ahead of stop2
```

## Ports

| port | direction | description |
|---|---|---|
| `iin` | input | detector current (photodiode anode); current flows into the pin |
| `ret` | input | detector return: tied on the board to the node the photodiode's other side is decoupled to |
| `code_l5` .. `code_l0` | input | low threshold code, static; Vth_L = code x 2 mV, nominal 28 |
| `code_u5` .. `code_u0` | input | high threshold code, static; Vth_U = code x 8 mV, nominal 50 |
| `alc` | input | ambient light cancellation on when high, the normal mode; off when low |
| `stop1`, `stop2`, `stop3` | output | CMOS timing outputs, each a rising edge at its event, for 50 fF and one kit inverter |
| `vdd`, `vss` | supply | 1.2 V nominal |

## Results

Every figure below comes from one clean-clone run of `.ci/run` (`make check`) on 2026-12-21 at commit c8ae326 (the same figures as the runs at 83867ea and 309f72b, whose circuits and benches are the same), at the five corners of the specification (tt at 1.2 V and 27 C, ss and ff at 1.14 V and 1.26 V, each at -40 C and 85 C). Every channel bench simulates the comparator and the threshold DAC from their extracted layouts (capacitance only, fingers merged) and the TIA, post-amp, bias, ambient light loop and hold from the schematic, so each channel figure is marked "extracted core" here; the sign-off tables say "schematic" for a row while any block in it is a schematic. "Own" marks a row of the project's own; the others are the specification's. The last column gives the run before this one (commit 2f4707e) as its range over the corners, where the row existed then.

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | before | bench |
|---|---|---|---|---|---|---|---|---|
| transimpedance at the low comparator input (kOhm) | >= 40 | 65.07 | 74.79 | 68.72 | 62.69 | 60.50 | 55.64 to 68.74 | `ac` |
| bandwidth with 2 pF (MHz) | >= 150 | 250.6 | 248.9 | 225.9 | 275.5 | 217.2 | 216.0 to 275.3 | `ac` |
| TIA loop phase margin (deg) | >= 55 | 73.1 | 69.6 | 74.2 | 71.7 | 79.6 | 69.7 to 79.7 | `ac` |
| ambient light loop phase margin, 100 uA of background (deg) | >= 55 (own) | 89.0 | 89.1 | 89.3 | 88.3 | 89.4 | 88.3 to 89.4 | `ac` |
| Vth_L at code 28 (mV) | 45 to 67 (own) | 55.9 | 59.1 | 58.0 | 53.6 | 55.1 | 53.6 to 59.1 | `ac` |
| Vth_U at code 50 (mV) | 320 to 480 (own) | 395 | 416 | 408 | 379 | 387 | 379 to 416 | `ac` |
| DAC codes within tolerance, of 14 | 14 (own) | 14 | 14 | 14 | 14 | 14 | 14 | `ac` |
| input-referred noise to 1 GHz, dark (nA rms) | <= 200 | 106.0 | 90.2 | 104.7 | 103.4 | 108.9 | 90.5 to 108.7 | `noise` |
| input peak at 10 mA (V) | <= 1.32 | 1.088 | 1.043 | 1.149 | 1.012 | 1.125 | 1.012 to 1.149 | `clamp` |
| post-amp input high-pass corner (kHz) | < 1000 (own) | 731 | 601 | 596 | 907 | 891 | 596 to 908 | `postamp_block` |
| table amplitudes with one stop1 and one stop3, of 13 | 13 | 13 | 13 | 13 | 13 | 13 | 13 | `walk` |
| rising width steps, of 12 | 12 | 12 | 12 | 12 | 12 | 12 | 12 | `walk` |
| residual walk after the table (ps) | <= 50 at tt | 7.95 |  |  |  |  | 7.92 | `walk` |
| residual walk in the combined mode (ps) | <= 50 at tt (own) | 4.58 |  |  |  |  |  | `walk` |
| walk before compensation, 2 uA to 10 mA (ps) | printed | 1900 | 1880 | 2026 | 1790 | 1976 | 1817 to 2066 | `walk` |
| correct echo windows, of 7 | 7 | 7 | 7 | 7 | 7 | 7 | 7 | `echo` |
| stop1 shift of a 2 uA echo 1 us after an overload (ps) | printed | -0.3 | -0.4 | -0.6 | -0.1 | -0.2 | -0.6 to -0.1 | `echo` |
| 2 uA echoes 50 to 400 ns after a 10 mA or 1 mA echo with one stop1 and one stop3, of 10 | 10 (own) | 10 | 10 | 10 | 10 | 10 | 10 | `echo_pair` |
| residual walk of those echoes from 100 ns, table's rule (ps) | <= 50 (own) | 16.7 | 28.2 | 39.8 | 3.8 | 40.1 | 5.0 to 45.3 | `echo_pair` |
| the same from 50 ns (ps) | printed | 76.0 | 43.0 | 104.6 | 41.6 | 145.5 | 46.4 to 166.3 | `echo_pair` |
| pairs from 100 ns narrower than the first table width, of 6 | printed | 2 | 2 | 3 | 1 | 2 | 1 to 4 | `echo_pair` |
| stop edges from 10 mV ground bumps, matched photodiode | 0 (own) | 0 | 0 | 0 | 0 | 0 | 0 | `bump` |
| the same, one bump of each sign in one short run | 0 (own) | 0 | 0 | 0 | 0 | 0 | 0 | `bump_pair` |
| stop edges from 4 mV ground bumps, photodiode 10% off | 0 (own) | 0 | 0 | 0 | 0 | 0 | 0 | `bump` |
| largest matched bump with no stop edge (mV) | printed | 20 | 10 | 10 | 20 | 20 | 10 to 20 | `bump` |
| correct windows with 100 uA of background, of 4 | 4 (own) | 4 | 4 | 4 | 4 | 4 | 4 | `background` |
| stop1 shift of a 2 uA echo under 100 uA of background (ps) | within 20 (own) | 2.7 | 2.5 | 3.1 | 2.4 | 12.5 | 2.3 to 14.2 | `background` |
| input-referred noise with 100 uA of background, with its shot noise (nA rms) | printed | 146.6 | 134.9 | 142.6 | 147.7 | 145.2 | 135.1 to 147.7 | `background` |
| of that, the background's shot noise (nA rms) | printed | 92.8 | 92.0 | 88.4 | 97.1 | 88.1 | 87.9 to 97.0 | `background` |
| 2 uA echoes 10 and 50 us after 100 uA is switched on or off, ranged, of 4 | 4 (own) | 4 | 4 | 4 | 4 | 4 | 4 | `light_step` |
| stop1 shift of the echoes 50 us after a light edge (ps) | within 20 (own) | 2.7 | 2.4 | 3.5 | 2.1 | -12.6 | -14.1 to 3.6 | `light_step` |
| the same 10 us after a light edge (ps) | printed, goal 20 | 17.6 | 426.0 | 35.1 | 1.7 | -16.4 | -18.2 to 451.8 | `light_step` |
| start-up from a held core (us) | <= 10 | 0.012 | 0.014 | 0.018 | 0.008 | 0.011 | 0.008 to 0.018 | `startup` |
| start-up branch share at the end (%) | <= 1 | 0.14 | 0.19 | 0.08 | 0.27 | 0.15 | 0.08 to 0.27 | `startup` |
| hold armed after the release (us) | <= 2 (own) | 0.90 | 1.01 | 1.06 | 0.75 | 0.78 | 0.73 to 1.04 | `startup` |
| 2 uA echo 2 us after the release ranged within 20 ps, dark and under 100 uA, of 2 | 2 (own), open | 0 | no value | 0 | 1 | 0 | 0 to 1 | `ready` |
| idle power (mW) | <= 16 at tt | 9.69 |  |  |  |  | 9.64 | `power` |
| model stop1 delay against the transistors, largest of 13 table amplitudes (ps, model) | <= 40 at tt | 29.85 |  |  |  |  | 29.94 | `model` |
| model transimpedance at the low comparator input (kOhm, model) | >= 40 at tt (own) | 64.64 |  |  |  |  | 63.92 | `model` |
| model TIA dc transimpedance (kOhm, model) | >= 4 at tt (own) | 4.809 |  |  |  |  | 4.809 | `model_tia` |

Mismatch, fixed seeds, same run:

| figure | limit | result | bench |
|---|---|---|---|
| comparator offset sigma, one comparator alone, extracted, 30 samples | <= 3 mV | 1.99 to 2.04 mV over tt, ss_cold and ff_hot | `comparator_offset` (`signoff/core.toml`) |
| low comparator offset sigma in its threshold network at code 0, extracted core, 30 samples at tt | <= 3 mV | 2.71 mV | `offset` |
| high comparator offset sigma in its threshold network at code 0, extracted core, 30 samples at tt | <= 3 mV | 2.12 mV | `offset` |
| 2 uA echo with exactly one stop1 and one stop3, 10 samples each at tt, ss_cold, ff_hot | every sample (own) | 30 of 30; narrowest width 2.91 ns (ff_hot) | `weak_echo` |
| the same at ff_hot with 1.14 V, the lowest transimpedance, 10 samples | every sample (own) | 10 of 10; narrowest width 2.83 ns | `weak_echo` |
| the same with ss transistors and bcs passives at 1.14 V, -40 C and 85 C, 10 samples each | every sample (own) | 20 of 20; narrowest width 2.23 ns | `weak_echo` (`signoff/crossings.toml`) |
| DAC alone, largest DNL over codes 0 to 63, extracted, nominal | <= 0.5 LSB (own) | 0.0019 LSB worst (ss_cold) | `dac_block` (`signoff/core.toml`) |

Each offset figure is the sigma of 30 fixed-seed samples. With no change to the comparator, the comparator-alone figure read 2.36 to 2.43 mV in the clean-clone run of 2026-12-20, 2.18 to 2.20 mV in the one at commit 2f4707e and 1.99 to 2.04 mV in this one, 1.99 to 2.43 mV in all. Its bench carries the bias block, which first gained the guard and then the post-amp's new bias branches, so the fixed seeds draw each device's mismatch in another order and the bias block's own mismatch reaches the comparator's current; the two were not run apart. The in-network rows are taken at code 0, where the DAC steers no current through R_B, so Vth_L and Vth_U at the nominal codes also carry the DAC's gain mismatch (its reference, mirrors and R_B), which grows with the code and is in no offset row.

`signoff run signoff/core.toml` gave SIGNOFF PASS (DRC, LVS, extraction, both rows and the layout fault) and `signoff run signoff/crossings.toml` SIGNOFF PASS. `signoff run signoff/tokstop.toml` gave SIGNOFF OPEN: every item that failed stands in `signoff/pending` (the five rows of the trim logic, which is not built, and `channel_ready`), the stretch row was not measured, and all seven planted faults were caught: `clamp_gate_to_vdd` on `input_clamp`, `dac_bits_swapped` on `dac_codes`, `startup_cut` on `bias_startup`, `guard_inverted` on `hold_armed`, `dummy_to_vss` on `ground_bump_pair`, `rf_half` on `transimpedance` and `rf_half_model` on the model TIA's own transimpedance. The run ended "check: 5 passed, 0 failed", and `doc/datasheet.md` and its plots `zt.png`, `noise.png`, `offset.png` and `walk_tt.png` are generated from it. The post-amp's new bias raised the transimpedance at the cold corners (74.79 kOhm at ss_cold against 68.74) and the power at tt to 9.69 mW. The power-up row is open because the ambient loop starts from the wrong end after the release and needs its boost, which waits for about 2 us of persistent error; three attempts at an acquisition while the hold is not armed are in the design notes. The goals of the plan that are missed (pairs from 50 ns within 50 ps, pairs from 100 ns inside the table, 20 ps 10 us after a light edge at the slow corners, 200 uA of background at ff_hot, the combined mode within 50 ps at 85 C) stand in `signoff/pending` with their figures. Not run in CI: the block benches (`tia_block`, `bias_block`, `comparator_block`), which no row uses, the channel benches at the crossed corners except `weak_echo`, the model at any corner but tt, `model_walk` and the walk over temperature.

The walk at tt is plotted in `doc/walk_tt.png` by `python3 doc/plot_walk.py RUN_FOLDER` from the edge files of the walk run at tt (extracted core). Its caption names the run, and `make datasheet` draws it again with the other plots.

![walk at tt](doc/walk_tt.png)

## Echo environment

A lidar pixel sees a strong return (cover glass, a near object, fog) before the weak one it ranges, on a ground that moves under its neighbours' echoes, under sunlight. Each case has a bench and rows of the project's own at every corner, and each figure below comes from the run named under Results (extracted core).

**Overload recovery.** A clipped echo used to leave charge on each coupling: after a 10 mA echo the threshold networks sat hundreds of millivolts below rest and the post-amp input held a step that decayed with 200 ns, so a 2 uA echo 50 ns later was missed and one 100 ns later came 0.7 ns late. The cell `hold` opens a gate in the resistive path of each threshold network and of each post-amp input coupling while an overload lasts, so the couplings take no charge. It sees the overload at the post-amp outputs, where two current-ratio comparisons (one output carrying three times the other's current) trip 0.35 to 0.65 ns ahead of stop2, and stop2 itself keeps the gates open for as long as it is high. In the threshold DAC the switch drains and the top of R_B sit on an inner node behind the gate, so the DAC current never flows through it and the threshold is the same held or not. The post-amp's gates are PMOS alone and its couplings are 4 pF with 49.5 kOhm, the same corner as before with half the charge step. A timer, which either trigger starts, closes the gates about 0.4 us after an overload begins even if it lasts, so a change of background light cannot hold the couplings open, and it empties over about 0.1 us once the overload ends. The `echo_pair` bench places a 2 uA echo 50, 70, 100, 200 and 400 ns after the start of a 10 mA and of a 1 mA echo, and judges each against lone echoes at the first table amplitudes under the table's own rule: a width below the first entry takes that entry, and none is extrapolated.

**Detector return.** The photodiode's capacitance returns to the board at `ret`, and so does the dummy TIA's 2 pF cap_cmim, so a bump between vss and the detector's return enters both TIAs alike and the pseudo-differential post-amp rejects it. The `bump` bench drives echo-shaped bumps of both signs on `ret` with no photocurrent: 10 to 80 mV with the photodiode at the dummy's own capacitance at the corner (found by an `ac` probe of the same cap_cmim), and 4 mV with it 10% above and below, the detector that the cap_cmim's corner spread leaves unmatched. The `bump_pair` bench repeats the two 10 mV bumps in one short run; the planted fault `dummy_to_vss` returns the dummy's capacitor to vss, as before the pin existed, and fails its row `ground_bump_pair`. In an array, 1 nH of shared bond wire under a neighbour's 10 mA echo gives about 6.7 mV, so each channel's `ret` and vss must come out apart or the dummy must match its detector.

**Background light.** The cell `alc` senses the TIA output against the dummy's with an equal PMOS pair, integrates the difference on a 10 pF cap_cmim and sinks the background at the TIA input through a 4/1 um NMOS with a series enable. A PMOS feeds 5.6 uA of its own into the TIA input, which the sink takes back, so in the dark the integrator rests where the sink conducts and the loop has no dead zone to leave uncancelled at fast, hot silicon. The loop crosses over at a few kHz, far below the post-amp's high-pass, and its integrator's slew, a twentieth of the pair's current, bounds what a 10 mA echo does to it. Two detectors compare the pair's side currents, and when one side carries three times the other's for about two microseconds they boost the pair's tail and connect wide mirrors to the integrator (up to 140 mV/us), until the pair is back within 20% of balance. A clipped echo lasts at most about 15 ns and cannot start the boost, while a change of light does. The `background` bench runs a quiet window and echoes of 2 uA, 10 mA and 2 uA 1 us apart with 100 uA of background present from the operating point, a 2 uA echo in the dark in the same bench, and `.noise` with the background. Its noise figure adds the background's own shot noise, sqrt(2 q I) over the channel's noise bandwidth from the same run's ac response, to the circuit's. The bench takes `--at background=200u`.

**Light steps.** The `light_step` bench switches 100 uA of background on and, 60 us later, off (each edge 10 ns), with 2 uA echoes 10 us and 50 us after each edge and one in the dark before the light. Its rows ask for all four echoes ranged and for the two 50 us echoes within 20 ps of the dark one, at every corner.

**Power-up.** At power-up the high comparator trips before the thresholds build, and the hold used to open every coupling within 30 ns of the bias starting and stay so until its 0.4 us timer ran out. The bias block now drives `arm`, which a quarter of a DAC reference unit raises about 1 us after the core starts, once the high threshold is over 90% built; the hold cannot open a coupling before. The `startup` bench holds the bias core off with the supply up and releases it in the dark, which gives the start-up time, the start-up branch's share at the end and the time at which `arm` rises. The `ready` bench releases the core the same way and ranges a 2 uA echo 2 us later, in the dark and under 100 uA of background present from before the release, against the same echo from the operating point. Their figures hold for that release alone. After a slow supply ramp in the dark the ambient loop's boost does not start, so the loop settles only slowly, and until it has, weak echoes at fast, hot silicon come late against the Walk_vs_Width table; no channel bench ramps the supply.

## Walk over temperature

The TDC removes walk with tables built at 27 C, in one of two modes. The width mode looks up stop1's delay from the width (stop3 minus stop1) in the Walk_vs_Width table, and the specification's stretch row judges it at -40 and 85 C. The combined mode looks up an echo with exactly one stop2 in the Walk_vs_Risetime table, from its rise (stop2 minus stop1), and every other echo in the width table; a rise longer than the table's longest also goes to the width table. The rise comes from the leading edge, which stays in the linear range, while above about 1 mA most of the width is the channel's recovery from overload. The walk bench prints `residual_walk_rise_ps` and `residual_walk_combined_ps` beside `residual_walk_ps` at tt, and the own row `residual_walk_combined` holds the combined mode within 50 ps there (4.6 ps in the runs below).

`make -j3 walk-temperature` runs the walk bench at tt process with all 25 echoes at 27, -40 and 85 C (`allchecks=1`), applies the 27 C tables to the other two with `measure/walk_temperature.py` (widths outside the width table take its end entries), and compares the model's stop1 at each temperature with the transistors', from the table file of `make model-walk`. The transistor figures below come from three such walk runs on 2026-12-21, judged by the same script, at commit dcb1f22, whose blocks equal those of this commit (drawn core extracted, the rest schematic); "before" is the same sweep at commit df85a2b, before the post-amp bias below. The model rows come from `make model-walk` at commit db9e843 (24 minutes of wall and 4,962 s of CPU, user and system, with four workers), whose blocks are those of this commit.

| largest residual with the 27 C tables (ps) | -40 C | 85 C | before, -40 C | before, 85 C |
|---|---|---|---|---|
| width mode, transistors | -181.6 (10 mA) | 207.8 (410 uA) | -176.9 (10 mA) | 214.1 (410 uA) |
| rise-time mode, transistors, echoes with a stop2 | 38.7 (11.8 uA) | 33.0 (3.4 mA) | -77.5 (10 mA) | -29.1 (24 uA) |
| combined mode, transistors | 38.7 (11.8 uA) | 108.0 (8.27 uA) | -77.5 (10 mA) | 114.9 (2 uA) |
| width mode, model, 116 amplitudes | -196.9 (10 mA) | 191.7 (446 uA) | 195.4 | 198.5 |
| rise-time mode, model | -93.3 (10 mA) | 40.6 |  |  |
| combined mode, model | -93.3 (10 mA) | 92.5 (8.8 uA) |  |  |

At 27 C the same tables leave 7.9 ps (width) and 4.6 ps (combined) on transistors. On the model they leave 7.7 and 9.9 ps, and its stop1 lies within 29.8 ps of the transistors' over the 13 table amplitudes at 27 C (at 16.8 uA), 27.7 ps at -40 C (at 10 mA) and 26.4 ps at 85 C (at 16.8 uA), from `measure/walk_temperature.py` on the three transistor runs above with that model run's table file. These agreement figures are recorded here and gate nothing; the model's "before" figures are from its run at commit 0b7e8ab. With the clamp gate described below, the model (commit 32aeb83) gave 69.8 ps at -40 C and 129.5 ps at 85 C in the width mode and 93.4 and 90.6 ps in the combined mode.

The rise of the largest echoes was mended in the circuit (design notes, Delay and rise over temperature). The post-amp's current was PTAT from the bias core, so its clipped swing, and with it the rise of the largest echoes, shrank when cold. It now comes from three parts (the core, a copy of the DAC reference, and the core's excess over that copy when hot), 16.7, 20.4 and 26.4 uA at -40, 27 and 85 C, and the combined mode at -40 C is within 38.7 ps. The width mode is set by the overload width, which follows the TIA input's rest point while the clamp lets go at a fixed level: a 10 mA echo is 12.68, 14.61 and 16.79 ns wide at -40, 27 and 85 C. A clamp gate that falls with temperature held that width within 0.14 ns and brought the width mode to 61.4 ps at -40 C and 149.3 ps at 85 C, but with it the start-up bench at ss_cold and the light step at tt stopped with timestep too small, so it was taken out (design notes, Overload width over temperature). A shunt at the TIA input, which lifts the output's rest point for the cascode's headroom when hot, brought the 85 C width mode to 117.6 ps and the combined mode to 74.9 ps on that clamp gate, but raised `pair_walk` to 51.7 ps at ss_cold, so it was not kept either (design notes, TIA cascode over temperature). At 85 C the echoes from about 3 to 50 uA come out wider while their stop1 barely moves, from the TIA's lower loop gain and bandwidth when hot and the comparator's slower recovery, and the combined mode misses its 50 ps there. The stretch row and the plan's combined-mode goal stand in `signoff/pending`.

## Model

`model/tokstop.sv` is a real-number SystemVerilog model of the channel with timed edges, run in Icarus Verilog. Detector current (`iin`, a real in amperes) drives the 2 pF, 20 Ohm photodiode into a model of the TIA (its input node with the clamp, the amplifier's static law from a dc sweep into one pole, R_F, and an input capacitance whose Miller part goes with the amplifier's own gain, so it leaves in overload). The TIA output reaches the post-amp gates through the coupling high-pass and a biquad for the dummy TIA's own motion, each post-amp stage is its static law into two poles and a zero, and each threshold network is a gain with its high-pass less the threshold `code * LSB`. Each comparator output (out and outb of each comparator) is a path of three stage laws, each into its own lag, and switches a fixed delay after the third stage crosses the output inverter's level. `stop1`, `stop2` and `stop3` are timed edges placed between the model's 1 ps steps.

No fitted number is committed. The `model`, `model_tia` and `model_walk` benches simulate the blocks at their corner through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, the drawn core extracted and every block biased by the `bias` block, and `model/fit.py` writes `tokstop_params.svh` in the run folder:

| deck | blocks | what the model takes from it |
|---|---|---|
| `model/decks/tia.sp` | signal and dummy TIA, loaded by the post-amp | amplifier and clamp laws (dc sweep to 12 mA), input capacitance and output pole (ac), the coupling and the dummy's motion (ac), the overload recovery (0.3, 1 and 10 mA echoes) |
| `model/decks/postamp.sp` | post-amp, loaded by both threshold networks and comparators | each stage's static law (3 ns steps), poles and zero (ac, then the small steps), threshold network gain and high-pass (ac) |
| `model/decks/comparator.sp` | both threshold DACs and comparators, in four runs | each stage's static law (dc sweeps, fine through the trip), the LSB at codes 28 and 50, each output's time constants and delay (ramps from rest to 30 to 650 mV at 0.05 to 2.4 mV/ps) |

The block runs and the transistor echoes run side by side, one ngspice thread and one run folder each, four at a time. `make model` runs the `model` bench at tt (`CORNER=` another corner) and `make model-walk` the `model_walk` bench; both need `make extracted` first, which `make model-walk` does itself.

Agreement with the transistor channel at tt, from the `model` bench of the run above (transistor echoes as in `walk`, drawn core extracted; delay from the half-height point of the echo's rise to stop1, width from stop1 to stop3):

| amplitude (uA) | stop1 delay, transistors (ps) | stop1 delay, model (ps) | difference (ps) | width, transistors (ns) | width, model (ns) |
|---|---|---|---|---|---|
| 2 | 1855.9 | 1854.4 | -1.5 | 3.13 | 3.10 |
| 4.067 | 1332.1 | 1310.5 | -21.6 | 4.04 | 4.10 |
| 8.27 | 987.1 | 959.3 | -27.9 | 4.67 | 4.74 |
| 16.818 | 737.1 | 707.2 | -29.9 | 5.11 | 5.19 |
| 34.2 | 548.5 | 520.7 | -27.8 | 5.48 | 5.55 |
| 69.545 | 402.2 | 379.4 | -22.8 | 6.12 | 6.02 |
| 141.421 | 286.9 | 269.8 | -17.0 | 7.92 | 7.60 |
| 287.583 | 195.0 | 183.3 | -11.7 | 11.25 | 10.78 |
| 584.804 | 121.2 | 114.0 | -7.2 | 13.64 | 13.16 |
| 1189.207 | 61.8 | 58.1 | -3.6 | 14.02 | 13.51 |
| 2418.271 | 13.9 | 13.2 | -0.8 | 14.27 | 13.74 |
| 4917.592 | -24.2 | -22.9 | +1.3 | 14.46 | 13.92 |
| 10000 | -54.4 | -51.6 | +2.8 | 14.61 | 14.05 |

The largest stop1 difference is 29.94 ps against the specification's 40 ps (24.67 ps in the run before, 14.94 ps before the echo environment's changes), and the model's own midband transimpedance is 63.92 kOhm against 64.35 kOhm on transistors. The model's post-amp deck carries the hold, disarmed, as a load on the post-amp outputs, because the hold's overload detector sits there in the channel; in a run before the new ambient loop was merged the difference read 32.05 ps without that load and 25.37 ps with it. The model holds neither the baseline hold nor the ambient light loop, and the transistors' overload widths run up to 0.56 ns (4%) longer than the model's.

The `model_walk` bench, run by `make model-walk` outside CI, characterises the blocks again at -40, 27 and 85 C (tt process), runs the model at 116 amplitudes from 2 uA to 10 mA at each, and applies the 27 C tables of the 13 table amplitudes to all three in the width, rise-time and combined modes; widths outside the width table take its end entry. Its figures are in Walk over temperature above.

The same bench applies the 27 C table of a channel whose low comparator has no offset to the model with +9 mV and -9 mV of input offset on that comparator (3 sigma of the specification's 3 mV). The residual reaches 160.0 ps with +9 mV, at the weakest echoes, whose crossing moves most with the threshold, and 45.5 ps with -9 mV (same run, commit db9e843). So a table made on one channel does not carry over, at the weakest echoes, to a channel whose offset is 9 mV away. No row binds these two figures, and the offset trim is the later work that answers them.

`doc/residual_temp.png` plots the model's residuals of that run at commit db9e843 (width mode at all three temperatures, combined mode at -40 and 85 C).

![residual walk over temperature](doc/residual_temp.png)

## Drawn core

The two comparators and their threshold DACs are the drawn core, drawn once each by `layout/core.py` with the kit's PCells and placed twice. The comparator's input pair and first limiter are common-centroid (ABBA in two rows, dummies at the ends) with interleaved load halves; each DAC array is common-centroid by bit with dummies at its ends, the two R_B are interdigitated, and the four hold gates stand in a column beside the bit columns, matched between the p and n sides. `make layout` writes the GDS to `build/gds/`, and `make extracted` extracts both cells with `signoff extract` and merges each extracted device's parallel fingers (`layout/merge_fingers.py`), which keeps the channel transients near their schematic speed. Every channel bench simulates the merged extraction of both cells with their wiring capacitance; the TIA, post-amp, bias, ambient light loop and hold are schematic. No GDS or extracted netlist is committed.

| cell | area (um2) | MOS devices, schematic | MOS fingers, extracted | MOS devices, merged (with dummies) |
|---|---|---|---|---|
| `comparator` | 5009 | 25 | 123 | 27 |
| `threshold_dac` | 41293 | 63 | 577 | 65 |

![drawn core](doc/core.png)

The picture (`klayout -zz -r doc/plot_core.py` after `make layout`, with `KLAYOUT_PATH` as in the Makefile) shows the threshold DAC above the comparator; the comparator is enlarged about seven times to the DAC's width.

## Use

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout with its Python module (the drawing script and the core picture), Magic and Netgen (used by `signoff` for extraction and LVS), Python 3 with numpy and pytest (matplotlib for the plots and the datasheet), Icarus Verilog 13 (`iverilog` and `vvp`, for the model), GNU make, and `signoff`, the sign-off command installed on the design machines. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

Build the drawn core and its merged extraction first, then run the walk bench, the main job, at the typical corner (or `CORNER=ss_cold` and so on):

    make extracted
    make walk

Build the drawn core, run the measurement tests and then `signoff run` whole on each configuration in `signoff/`:

    make check

`make check` ends on a line that counts the core build, the test suite and each configuration as passed or failed, after the open items, the wall time and the CPU time of every run. The other benches run alone as `make ac`, `noise`, `clamp`, `offset`, `power`, `startup`, `ready`, `echo`, `weak_echo`, `echo_pair`, `bump`, `bump_pair`, `background`, `light_step`, `model` and `model_tia`. `make model-walk` runs the `model_walk` bench at tt from `benches/model_walk.toml`, outside CI (about 24 minutes with its four workers), and `make -j3 walk-temperature` the walk bench at -40, 27 and 85 C with the model's comparison, outside CI (about 20 minutes on three cores after `make model-walk`). `make -j7 crossings` runs each block's bench and the `ac`, `clamp`, `startup`, `ready` and `background` benches once at the ten crossed corners of `benches/crossings.toml`, outside CI, with a log a bench in `build/`.

`make datasheet` writes `doc/datasheet.md` and its plots (`doc/zt.png`, `noise.png`, `offset.png`, `residual_temp.png` and `walk_tt.png`) from the outputs of `signoff run` on the three configurations in `build/signoff/` and of `make model-walk`. Where one of them is missing it first builds the drawn core and makes that run, which takes about 30 minutes on 8 cores for `signoff/tokstop.toml`.

The channel holds no clocked logic: the DAC codes are static pins and the hold is a few gates on the high comparator's output, so no logic bench, reset test or OpenROAD flow applies until the offset trim's logic is built.

## Layout of the project

| path | contents |
|---|---|
| `spice/` | one subcircuit a block: `tia`, `postamp`, `threshold_dac`, `comparator`, `bias`, `alc` (ambient light loop), `hold` (baseline hold), and the top level `tokstop` |
| `layout/` | the drawing script of the drawn core and the finger merge of its extraction |
| `benches/` | ngspice decks of the channel benches and of each block, the common channel fixture, the crossed corners run outside CI, and the configuration of `model_walk` |
| `model/` | the real-number model, its testbench, the block decks that characterise it, and the fit and bench scripts of `model`, `model_tia` and `model_walk` |
| `measure/` | edge times, the walk table and residual, the echo windows and overload recovery, the echo pairs, ground bumps and background, the weak echo and the DAC code check, run as the benches' post scripts, and the readers of sign-off run outputs |
| `tests/` | tests of `measure/`, of the model and its fit, of the datasheet generator and of the finger merge, their written inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations of the channel (`tokstop.toml`), the drawn core (`core.toml`) and the crossed corners that bind a row (`crossings.toml`), the blocks they share (`parts/cells.toml`), the specification's limits and the list of open items |
| `doc/` | design review, design notes, the datasheet with its generator, the plots with theirs, and the drawn core |

CI runs `.ci/run`, which installs what it uses and then runs `make check`. The clean-clone run of 2026-12-21 at commit c8ae326, whose figures the tables above give, took 777 s of wall time on 8 cores and 4,874 s of simulator CPU time (user and system, the `times` line that `make check` prints), within the plan's budget of 35 minutes and 10,000 s; tokstop's spec part took 547 s of that wall and its faults 134 s. The runs at commits 83867ea and 309f72b, with the same circuits and benches and the same figures, took 2,154 s and 13,771 s and 2,085 s and 13,080 s, past the budget, and the one at commit 2f4707e 1,889 s and 12,119 s. The CPU of a run has thus moved by a factor of 2.8 with no change to what it simulates; the host's load in the earlier runs was not recorded, so the cause was not run apart, and the budget holds only with that margin. Since then the `light_step` bench takes steps of up to 20 ns between its echoes (1,584 s to 727 s over the five corners in runs beside other work, every stop1 and width within 0.3 ps), and the echo after the release moved from `startup` to the `ready` bench, so the `startup_cut` and `guard_inverted` faults rerun only the 12 us dark release of `startup` (367 to 189 s and 464 to 233 s). The `ready` bench runs its own 12 us dark release, so that release is simulated twice in a clean run; a shorter one missed stray stops up to 1.7 us after the echo at ss_hot. The `ac` bench puts 1 TOhm from every node to ground, after the `dac_bits_swapped` copy lost its operating point at ff_cold and spent about 6 minutes failing (design notes, Benches). Every fault reruns a short bench: `clamp` for `clamp_gate_to_vdd`, `ac` for `dac_bits_swapped` and `rf_half`, `startup` for `startup_cut` and `guard_inverted`, `bump_pair` for `dummy_to_vss` and `model_tia` for `rf_half_model`.
