Design notes
============

Each entry is a design failure met while the first circuit was built, with its cause and its fix.
Figures are from schematic simulations at the corner named.

TIA
---

Bandwidth stuck near 120 MHz
   The PMOS load's gate sat on the high-impedance ibias diode, so its drain-to-gate capacitance moved
   the gate and the load acted partly as a diode above about 10 MHz. A 10 kOhm rppd and a 3.75 pF
   cap_cmim from the load gate to vdd hold it; bandwidth rose to 177 MHz before the other fixes, and
   the filter also keeps bias noise off the load.

Open-loop gain below the first estimate
   A PMOS load with a 0.2 um channel has only about 1.6 kOhm of output resistance. The load channel is
   0.3 um, and the rppd shunt at the output is 4 kOhm, for a low-frequency gain near 40 and about 25
   at 100 to 200 MHz.

Input capacitance of 3.2 to 3.5 pF, not 2 pF
   The 400 um input device with its Miller capacitance gives about 0.9 pF and the clamp about
   0.25 pF on top of the photodiode. A wider cascode and a loop gain above the planned 20 cure it,
   and the phase margin stays at 68 deg or more (``tia_block``, every corner) because the output pole
   lies well above the crossover.

Clamp rest current
   With the clamp gate at onset a wide PMOS rests at microamps. The replica sets about 0.1 V less
   source-to-gate voltage at rest, and a 10 mA echo then needs about 0.6 V more.

Bandwidth lost at fast, hot silicon with high-resistance passives
   With ff transistors, wcs passives and 85 C the TIA alone reached only 163 MHz and the channel
   142.9 MHz. The input sits at 0.39 V there, which left the cascode 56 mV into triode. A 9 kOhm
   cascode-gate resistor and a 6 kOhm output shunt (4 kOhm before) raised the TIA to 183 MHz, and
   R_F of 5 kOhm with the gain moved into the post-amp to 218 MHz. A 200 um cascode was slower
   (167 MHz) because of its drain capacitance. The cascode is still 37 mV into triode at that crossing.

Post-amplifier
--------------

Gain of 6 in the first cut
   Stage 2's transconductance was too low at 15 um. Stage 2 is 30 um wide, R_L1 1.2 kOhm and R_L2
   1.1 kOhm, for a gain of 9.9 at tt.

Stage 1 tail out of saturation at the slow corners
   The tail had 37 to 42 mV of margin at ss_cold and ss_hot. Doubling its width gives 71 mV.

Gain and bandwidth short with the drawn core
   The extracted comparator input (103 fF against 83 fF) and the DAC's switch drains and wiring on the
   same node (50 to 60 fF), twice a side, load stage 2 with about 330 fF against the 220 fF budget.
   With the core extracted the channel fell to 185 MHz at tt and 154 MHz at ff_hot, and the crossings
   gave 36.5 kOhm with ss transistors and bcs passives at -40 C and 133.8 MHz with ff transistors and
   wcs passives at 85 C. Stage 2 runs 1.2 mA through a 60 um pair into 0.7 kOhm, and stage 1 0.6 mA
   through a 72 um pair into 1.1 kOhm, which with R_F of 5 kOhm gives 48.6 kOhm and 186.6 MHz at
   those crossings (``ac``, extracted core) for 0.76 mW more at tt, and 46.6 kOhm and 189.4 MHz
   with the later 25 kOhm R_B.

Stage 2 tail out of saturation at ss_hot
   A first rework put 1.3 kOhm of R_L1 at 0.3 mA a side, and the stage 2 tail kept only 31 mV of
   margin at ss_hot. The 72 um stage 1 pair gives the gain with less drop, and 8 um mirror units lower
   the tails' saturation voltage: 84 mV (stage 2) and 129 mV (stage 1) at ss_hot.

Input high-pass corner above 1 MHz with low-resistance passives
   The input coupling gave 1018 kHz at ff_cold and 1001.5 kHz with ss transistors and bcs passives at
   85 C (``postamp_block``), against a corner that must stay below 1 MHz. The common-mode resistors
   are 189 um long (99 kOhm). With the wider stage 1 pair of the later gain rework the corner is
   738 kHz at tt, 903 kHz at ff_cold, 612 kHz at ss_hot and at most 915 kHz at the crossings.

Bias
----

TIA sinks 11% high
   The sink drains sit near 0.7 V against the diode's 0.35 V. Cascodes with a replica gate hold the
   sink drains at the diode's V_GS.

Common-mode references 36 mV apart
   The two PMOS followers were 5 um and 20 um wide at unequal current density. Both are now built
   from the same 10 um unit at the same density.

Common-mode reference spread of 0.64 to 0.78 V
   An I x R plus V_SG reference follows PMOS process. A supply divider with a replica PMOS and
   followers gives 0.748 to 0.756 V over the corners.

Thresholds followed temperature
   The DAC reference was a copy of the beta multiplier's ΔV_GS over R, so Vth_L at code 28 ran from
   40.0 mV at ss_cold to 78.4 mV at ff_hot, and from 41.1 to 77.3 mV at the crossings. The reference
   now holds a node at the V_GS of a wide NMOS in deep weak inversion, which falls with temperature,
   plus the drop of one core unit (PTAT) across a 380 um rppd, and a follower sets the reference
   current through an rppd of R_B's width. Vth_L then spans 51.6 to 61.0 mV and Vth_U 364.7 to
   430.2 mV over every corner and crossing (``ac`` and ``make crossings``, extracted core). What remains comes from the core's supply sensitivity
   (its current rises 4.7% from 1.14 to 1.26 V at ss_cold), the passive corner (about 3%) and ss
   against ff (about 5%).

Start-up branch dead at 85 C
   Held at zero current with the supply up, the core showed that the old sense device (a core copy on
   ng) drew more at zero gate voltage than the pull-up stack gave when hot, so ``su`` never rose and
   the core started from its own leakage in 0.4 to 2.1 us. The sense device is a 0.5/4 um NMOS gated
   from the cascode bias, which is zero while the core is off, and the branch starts the core in 8 to
   18 ns at every corner and crossing.

Start-up branch share near 1%
   The first pull-up drew 2.9% of the core, and the three 10 um devices that replaced it 0.80% at
   ff_cold and 0.996% with ff transistors, wcs passives, -40 C and 1.26 V. Three 30 um devices give at
   most 0.331% at every corner and crossing.

A cut start-up branch shows only when cold
   The wide core device conducts about 117 nA at zero gate voltage at tt, so a core held off with its
   start-up branch cut still starts from that leakage at 27 and 85 C, in 0.4 to 5.3 us. The planted
   cut is therefore caught at the three -40 C sign-off corners only, where the core stays off for the
   whole 30 us run. A core that stays off at every corner would need a core device with no current at
   zero gate voltage, which the wide low-threshold device cannot give.

Threshold DAC
-------------

NMOS unit current 32% high
   The reference diode sat at 0.155 V of drain voltage and the units at 0.7 V, and an 8 um sg13_lv
   NMOS in weak inversion still follows its drain voltage. Each unit now has a cascode biased from a
   diode stacked on the reference, so its drain matches the diode's; units give 10.08 nA for 10.

Coupling corner low at the slow corners
   With 2 pF couplings and the comparator's input capacitance the corner was 0.73 MHz at tt and
   0.60 MHz at ss_hot, and 1.73 pF couplings gave 0.83 MHz at tt, 0.69 MHz at ss_hot and 1.02 MHz at
   ff_cold. No value fits 0.7 to 1 MHz at every corner, because rppd and cap_cmim both move 10% the
   same way. The corner is now near 3 MHz for the overload recovery (see Channel).

Channel transients too slow for CI
   With one subcircuit instance a unit (63 a side, 441 devices a DAC) a 30 ns channel transient took
   141 s at tt. Each bit is now a source, a cascode and two switches whose width and finger count carry
   the bit's weight, on nets of its own, which gives the same thresholds to 0.01 mV. The kit scales
   the mismatch of a device with its whole area, so a bit drawn as one device has the spread of its
   units taken together.

Bandwidth moved with the netlist form
   Writing each bit as one multi-finger device in place of ``m`` copies of a unit raised the channel
   bandwidth at tt from 204.4 to 210.4 MHz (schematic), because the kit gives shared diffusions to
   a multi-finger device and the switch drains on the comparator inputs shrink.

Comparator
----------

Systematic offset of 2.1 mV, out and outb tripping apart
   The first inverter's trip point was away from the mirror stage's balanced level, and the gain
   before the drivers was only about 50. A higher preamplifier W/L at the same 8 um2 and more limiter
   gain raise it to about 150; the systematic offset at tt is 0.2 mV.

Channel
-------

Baseline shift after an overload
   A 2 uA echo 1 us after the 10 mA echo tripped earlier and was wider than the first 2 uA echo:
   125.7 ps and 251 ps at tt, and after the front-end gain rework 147.9 ps and 310.5 ps at tt and
   225.2 ps and 487.4 ps at ss_hot (``echo``, extracted core). The input coupling of the post-amp
   charges during the clipped echo, and its tail drives the post-amp output to -300 mV, which decays
   with the coupling's 200 ns time constant. The comparator coupling had the same time constant, and
   it turned that long negative excursion into a positive tail toward the threshold, 6.2 mV 1 us later
   at tt. A baseline shift moves width and delay together, as a larger echo would, but the
   Walk_vs_Width table of each corner took back only part of it and left +26.4 ps at tt, +42.2 ps at
   ss_cold and +50.8 ps at ss_hot. R_B is now 25 kOhm (units of 40 nA from a 25-unit reference
   diode, so the thresholds stay put), which puts the comparator coupling's corner near 3 MHz. The
   post-amp's slow tail then reaches the comparator as its derivative. In the clean-clone CI run of
   2026-12-20 (extracted core) the shift is 15.7 ps at tt and at most 30.4 ps (ss_hot), and after
   each corner's own table +3.6 to +14.6 ps remain. The post-amp input corner stays under 1 MHz, as
   it must.

Echo environment
----------------

Figures in this section are from the channel with the drawn core extracted.

Weak echo lost after a strong echo
   A 2 uA echo 50 or 70 ns after the start of a 10 mA or a 1 mA echo gave no stop at all at tt
   (``echo_pair``). At 100 ns it came 735 ps late and 1.27 ns narrower than a lone 2 uA echo, below the
   table's first width, and the slope between the first two table amplitudes takes that back to
   -3.7 ps. At 200 ns it came early and wide, and +75.4 ps remain after the slope (+68.9 ps after a
   1 mA echo), then +37.1 ps at 400 ns. Every other corner misses the same pairs, and ss_hot misses the
   100 ns pairs as well. The largest residual from 100 ns on is 60.2 ps at ss_cold, 58.6 ps at ss_hot,
   69.1 ps at ff_cold and 90.2 ps at ff_hot (100 ns after 10 mA). The clipped echo charges the
   comparator input networks and the post-amp input coupling, and their residue outlasts the echo by
   hundreds of nanoseconds. The baseline hold of the next section keeps that charge off the couplings.

Echo pair edges moved with the step bound
   With a 0.2 ns step bound and the echoes' own breakpoints, the lone echoes' stop1 moved by up to
   14.9 ps and their width by up to 30.3 ps against a run bounded at 10 ps (tt). The pair 100 ns after
   a 10 mA echo then read -29.9 ps against -3.3 ps, because the slope between the lone echoes
   multiplies its 1.28 ns width shift. A breakpoint every 100 ps through the weak echo's first 8 ns
   brings the lone echoes within 1.7 ps of the 10 ps run and the residuals of the pairs 100 and 400 ns
   after a 10 mA echo within 0.4 ps, for about 200 s of CPU at tt. The pair at 100 ns still moves by
   6.4 ps in stop1 and 8.9 ps in width along the slope, which a 200 ps grid over the strong echo's
   first 10 ns removes at about 10 s of CPU a run.

Overload recovery
-----------------

Weak echo lost after a strong one
   A 2 uA echo 50 ns after the start of a 10 mA echo was missed, at 100 ns it came 739 ps late and
   1.75 ns wide, and 25 ns after the 10 mA echo the low comparator input sat at -494 mV (tt,
   extracted core). Both couplings take charge through their resistors while the echo is clipped,
   for 13 to 14 ns, and give it back with their own time constants (43 ns at the comparator, 200 ns
   at the post-amp input). Neither a smaller swing nor another time constant brings the residue
   under the 24 mV that a 2 uA echo can spare. The couplings are now held: while stop2 is high,
   transmission gates open the resistive path of each threshold network and of each post-amp input,
   so the couplings take no charge, and close it again when stop2 falls. In the threshold DAC the
   switch drains and the top of R_B moved to an inner node, and the gate joins that node to the
   comparator input, so the DAC current never flows through the gate and the threshold is the same
   held or not. The 10 pairs of ``echo_pair`` now give one stop1 and one stop3 at every corner, and
   the residual walk after the slope of the first two table echoes is within 25.2 ps from 100 ns
   (ss_hot) and 57.3 ps from 50 ns (ss_cold), with 11.0 and 35.2 ps at tt (extracted core). 25 ns
   after the start of the 10 mA echo the low comparator input sits 78 mV below its rest, and 34 mV
   below it when the echo 50 ns later begins (tt). The 1 us recovery shift of ``echo`` fell to
   -8.4 to +5.3 ps over the corners.

Held post-amp input still took charge
   The first cut placed each post-amp hold gate at the common-mode end of the 99 kOhm resistor,
   with a 1 MOhm rppd across it as a leak. The post-amp input still stepped by -18.5 mV at 20 ns,
   as without the hold (tt, schematic DAC), because the capacitance of the long leak resistor hung
   on the node between resistor and gate, followed the held input through the 99 kOhm and gave its
   charge back when the gate closed. The gate now sits at the coupling end, and the leak is gone.
   The input steps by -10.4 mV at 20 ns, most of it the TIA's own recovery, and -3.1 mV remain at
   50 ns. That rest is charge taken in the 0.8 ns between the start of the clip and the opening of
   the gates, which stop2 and the hold logic cannot shorten.

Leaks across the held paths
   An rppd leak of ten times the path's resistance loads a held node with its own capacitance, as
   above, and at the comparator input it would take a tenth of the charge the hold keeps out. The
   hold is bounded in time instead. A narrow 20 um PMOS charges 0.2 pF from stop2, and when that
   timer reaches its inverter's trip the gates close even if stop2 stays high, so a fast step of
   background light leaves the couplings to recover with their own time constants. After a 50 uA
   step with a 1.5 ns edge the gates closed 0.41 us after stop2 rose at tt and 0.47 us at ss_cold,
   stop2 fell 33 and 21 ns later, and the low comparator input was back at its rest within 3 us.

Hold latched at start-up
   While the bias starts, the DAC currents are not yet flowing and the high comparator sees no
   threshold, so it trips and the hold opens the threshold networks before the threshold builds. The
   networks then stay open until the time-out, about 0.4 us after release, and close at once. The
   ``startup`` transient with its 20 ns step bound stopped there (timestep too small at 418 ns, tt)
   and gave no start time. The core itself starts as before (12 ns at tt), so the deck now bounds its
   step to 5 ns, which costs about 45 s more at tt.

Residual at 50 ns over 50 ps at ss_cold
   With the hold, the pair 50 ns after a 10 mA echo leaves -57.3 ps at ss_cold (``echo_pair``,
   extracted core), against 35.2 ps at tt. Doubling the post-amp input resistor to 198 kOhm halves
   the charge taken before the gates open, but the rest then decays twice as slowly: -53.3 ps at
   50 ns, -34.3 ps at 100 ns (24.4 ps before) and a 1 us recovery shift of -25.5 ps (-8.4 ps before),
   all at ss_cold. The resistor stays at 99 kOhm.

Hold taken from the low comparator
   Taking the hold from stop3 opens the gates 0.17 ns earlier (5.92 against 6.09 ns), and the low
   comparator input 50 ns after the 10 mA echo was 27.8 mV under its rest against 31.2 mV (tt,
   schematic DAC). That gain is small, and the hold would then act on every echo, the weak ones
   included, so it is taken from stop2.

Hold gate against the basen track
   A hold PMOS drawn as one 2 um finger put its gate via stack 0.14 um from the basen track on
   Metal3 (M3.b). It is drawn as four 0.5 um fingers, which keeps the gate row clear of the tracks.

Layout
------

A device a finger in the extraction
   Magic writes every finger as its own device, so the extracted DAC held 727 devices and the
   comparator 131, against 71 and 29 in the schematic, and a 30 ns channel transient took 169 to
   200 s against 24 s. ``layout/merge_fingers.py`` joins fingers with the same nets, model, width and
   length into one device with ``m`` and their mean junction areas, and the channel simulates that
   copy (61 and 27 MOS devices). The ``clamp`` transient then takes 33 s at tt with both cells
   extracted.

Comparator load resistors short after the series merge
   netgen merges the series halves of a load and compares the sum of their lengths, 12.93 um against
   13.2 um, because each half has its own heads. The schematic writes each load as the same two
   shortened halves, which together equal the old resistor within 0.2% at every corner.

Slow first comparator layout
   One stack with its spines at the sides gave 315 fF of wiring, 2252 ps of delay at 5 mV overdrive
   and 195 ps of path skew. Two stacks, with the nets of one phase side by side and a tail or a
   supply between the phases, give 265 fF, 1824 ps and 85 ps. The drawn comparator stays about 38%
   slower than the schematic (1325 ps), spread evenly over its stages, and the per-corner
   Walk_vs_Width table absorbs it.

Comparator tracks meeting near the spines
   Tracks from the two stacks crossed where they ran out to their spines (vss met a2n), and two vss
   tracks left a 0.2 um notch (M2.b). The supplies take the outermost spines, the script stops on
   tracks of two nets that meet, and narrow gaps within one net are filled. A spine joining two tracks
   at almost the same height was under the Metal4 minimum area (M4.d) and now runs 0.4 um past them.

R_B high by its extra contacts
   Each R_B drawn as four interdigitated segments read 0.42% high (57.29 against 57.05 mV), because
   the six extra heads add 420 Ohm a side. With R_B at 25 kOhm the extra heads were 1.7%, beyond the
   1% that LVS allows on the merged length, so the schematic writes R_B as the same four segments of
   12.105 um, on the 5 nm grid.

Comparator inputs loaded by the DAC wiring
   With R_B and the couplings at the far end of the DAC the comparator inputs carried 88 and 99 fF of
   wiring, and the channel gave 184 MHz and 49.8 kOhm at tt. Beside the switches they carry 50 and
   60 fF.

Kit cells in the script
   The ``via_stack`` PCell raises a TypeError when its via counts are strings, so they are passed as
   integers. Contacts drawn by the script are snapped to the 5 nm grid, and the inner pads of a via
   stack are widened to the Metal2 to Metal4 minimum area.

Netlists
--------

Comments beside devices broke the parse
   ngspice takes ``*`` as a comment only at the start of a line, and netgen, which will compare the
   drawn core, refuses ``$`` and ``;`` comments. Each size reason stands on its own line above the
   device.

Start-up time below zero
   At every corner the bias reaches 90% of its working-point current before the supply reaches 90%,
   which gave a negative start time, and a figure that meets a maximum only by being negative
   proves nothing. The ``startup`` bench now holds the core off with the supply up and times from
   its release, and prints the run length when the core was not held off or never reaches its
   working point.

Benches
-------

Start-up time taken for a unit slip
   A released core starts in 8 to 18 ns, and 7.7 ns with ff transistors, wcs passives and -40 C was
   read by the sign-off command as a figure printed without its unit's prefix, because it lies more
   than three decades under the 10 us row, so the row went unmeasured there. The ``startup`` bench
   declares ``start_us`` as printed in microseconds.

Held-off operating point did not converge
   With the bias core held off every bias current is zero and most nodes float, and at ss with
   1.26 V and -40 C the transient's initial operating point failed (timestep too small). The
   ``startup`` deck sets ``rshunt`` to 1 TOhm, a picoampere a node against the core's 117 nA of
   leakage, and the held core then starts in 11 ns there.

Threshold operating point lost with a dac fault
   The planted ``dac_bits_swapped`` copy stopped the ``ac`` bench at ff_cold: at code 2 with every
   other bit off, dynamic and true gmin stepping, source stepping and the transient fallback all
   failed, with the matrix near singular at the dac's resistor string, so ``dac_codes`` gave no
   value instead of failing. The product run there had needed gmin stepping at every code, and at
   ss_hot the transient fallback. The ``ac`` deck sets ``rshunt`` to 1 TOhm, as ``startup`` does:
   the fault's code 2 then solves in 7.6 s and ``dac_codes`` reads 10 of 14 at ff_cold, and the
   product's 29 printed figures moved by at most 9e-5 of their value at the five corners (runs of
   2026-12-21, extracted core).

High comparator never tripped in ``offset``
   The controlled sources that add the fixed shift for the high comparator had their gain signs
   reversed, so its differential swept away from the threshold and the measure found nothing. The
   shift source now carries the negative shift and both sides use the same gain signs as the low
   comparator.

Measures across ngspice plots
   ``{vdd}`` is not evaluated inside ``.control``, a measure of ``vm(a, b)`` returned nothing, and
   ``ac1.zt_mid`` was gone once the noise plot was current. The benches take the supply level from
   the operating point, measure a vector made with ``let``, and carry values between plots in
   ``set`` variables.

Walk files overwrote each other
   ``walk_table_$k.txt`` reads as a variable named ``k.txt``, so every echo wrote the same file.
   The name is written ``walk_table_{$k}.txt``.

A coarser walk step moved the fast edges
   The ``walk`` bench takes about 14 minutes of CPU at tt with its 10 ps step bound. One run at tt
   (extracted core, all 25 echoes) with 15, 20 and 30 ps bounds against 10 ps moved stop2 of the
   141 uA echo by 0.61 ps at 15 ps, stop1 of the 10 mA echo by 1.92 ps at 20 ps and stop1 of the
   largest check echo by 5.75 ps at 30 ps, each more than the 0.5 ps allowed, while the residual
   walk stayed at 7.13 to 7.18 ps because table and check echoes moved alike. The bound stays at
   10 ps, and the check echoes run at the typical corner alone, where the residual walk row binds.
   Each echo's run ends at 32 ns, not 40 ns: the last stop edge of the 13 table echoes came at
   20.1 ns at tt and 23.1 ns at ff_hot (the 10 mA echo, CI run of 2026-12-20), so a run still
   watches 9 ns past it for a second stop1, and the 10 mA echo's edges at tt came out the same to
   the femtosecond in runs of 30 and 40 ns.

CI past its CPU budget with the echo environment
   The clean-clone run of 2026-12-20 at commit 0d20eaa used 14,896 s of simulator CPU and 2,912 s of
   wall on 8 cores, against the plan's 10,000 s and 35 minutes. The new benches and their fault
   (``echo_pair``, ``bump`` with ``dummy_to_vss``, ``background``, the crossed-corner weak echo)
   took about 6,000 s of it (run-folder times), and the hold and the ambient loop made each channel
   transient slower: a 10 mA and 2 uA pair at a 10 ps bound took 83.8 s against 69.5 s at tt, and a
   walk transient about 44 s against 32 s in CI. Walk runs of 32 ns spare a fifth of that bench.
   Bump windows of 100 ns gave the same counts at tt and cut the fault's run there to 118 s, but in
   the next clean-clone run (commit ffe3b52) the 200 ns runs at ff_hot stopped with timestep too
   small at their last point, so the windows are 300 ns again. Later benches' levers brought runs to
   12,119 to 13,771 s. The clean-clone run of 2026-12-21 at commit c8ae326, with the circuits and
   benches of the two before it, used 4,874 s and 777 s, within the budget, and the ``ci-budget`` row
   left the pending list; what moved the CPU by a factor of 2.8 was not run apart.

A transimpedance-only model bench cost more than it spared
   The block runs and the fit, not the 13 transistor echoes, are most of the ``model`` bench: at tt
   the TIA deck took 29 s, the post-amp deck about 3.6 minutes and the four comparator decks 2.5 to
   4.8 minutes each, about 21 minutes of CPU with the fit. A short bench of the model's channel
   transimpedance would repeat all of that in every run to spare the echoes in the fault run. The
   model fault is judged instead on the model TIA's dc transimpedance, R_F times A over 1 + A from
   its fitted law, which the ``model_tia`` bench takes from the TIA deck alone in 12 s at tt.

Model
-----

Figures in this section are from block simulations and channel echoes at tt, made while the model was
built, against the 13 table echoes of a ``walk`` run at tt (drawn core extracted).

Post-amp edge fast, from the dummy TIA
   The post-amp input pair couples the signal edge into the dummy TIA's output, which moves by up to
   16% of the signal near 1 GHz and lags the differential by about 5 deg at 300 MHz. A post-amp
   characterised from stiff sources ran ahead of the channel, and the comparator input crossed about
   50 ps early at 2 uA together with the stage fits of the time. The coupling is now measured in the
   TIA deck with the dummy and the post-amp present, and the model applies the dummy's motion as a
   fitted biquad ahead of the coupling high-pass.

One time constant a comparator stage misses slew
   Each comparator stage as a static law into one pole, its time constant regressed from step
   waveforms, gave outb 470 ps late after a 400 mV overdrive and out 1.6 ns early at 0.8 mV, because
   the high-gain third stage is slow in small signal and fast in slew. Each output (out and outb) now
   has its own stage time constants and output delay, fitted to ramps from rest through the trip to
   peaks of 30 to 650 mV at 0.05 to 2.4 mV/ps, the range an echo brings. With ramps to 3 and 10 mV
   as well, which no table echo gives, the low comparator's out path fitted to 40 ps rms; without
   them it fits to a few ps, and they were dropped.

Stage fits normalised at one frequency
   The pole and zero of each post-amp stage were fitted to its ac response divided by its value at
   30 MHz, which carries a few degrees of phase; on a known answer the fit missed a 80 ps pole by
   26%. The gain is now fitted with the poles, and the poles are then refined in time against the
   small steps of the post-amp deck, which brought the stage outputs onto the channel's 2 uA edge.

Overload stretch 3.5 ns long
   With the input capacitance fitted at rest (2.7 pF), the model's TIA recovered from 1 to 10 mA
   echoes 3.5 ns after the transistors, so its widths ran to 17.5 ns against 13.9 ns. Most of that
   capacitance is Miller capacitance, which leaves once the amplifier saturates. The model scales
   it with the amplifier's own gain from the dc sweep and fits the fixed part (1.2 pF) to the
   recovery of three TIA echo transients; widths then agree within 3% at every table amplitude.

Post-amp outputs loaded by the hold's detector
   Once the hold opened from the post-amp outputs, its overload detector (four gates of 3/0.3 um on
   each output) loaded the second stage in the channel but not in the model's post-amp deck. The
   model's stop1 then ran up to 32.05 ps ahead of the transistors between 4 and 34 uA (``model``, tt),
   against 24.67 ps before. The deck now carries the hold cell, disarmed, as a load on both outputs,
   which brought the largest difference back to 25.37 ps (same bench and corner).

Ambient light cancellation
--------------------------

Figures in this section are from channel simulations with the drawn core extracted and 100 uA of
background, at the corner named. The loop senses the TIA output against the dummy's with a PMOS pair,
integrates the difference on a 10 pF cap_cmim and sinks the background at the TIA input through an
8/2 um NMOS. Three pair units against five give a built-in offset of 10 to 15 mV, so the sink
engages only above about 2 uA of background (tt), and in the dark the integrator rests at its low end.

Sink on in the dark
   In the first cut the mirrors under the pair were 2/4 um devices at 4 nA, whose diodes sat at
   90 mV of V_GS. Their copies saw 0.8 V more drain and gave 1.1 to 1.7 times the diode current, which
   reversed the built-in offset. In the dark the TIA output rested 4.75 mV above the dummy's and the
   sink carried 1 uA (tt, operating point). The mirrors were made narrow and long (0.5/20 um), so a
   few nanoamps still need 0.2 V of V_GS.

Loop gain lost at fast, hot silicon
   A 0.5/1 um device holding the sink's gate low while ``alc`` is low leaked about 5 nA at 85 C, as
   much as the pair delivered. With 100 uA the TIA output settled 28.5 mV below the dummy's (ff_hot,
   operating point), and the 2 uA echo moved by 81.6 ps against its dark value (``background``,
   ff_hot). The device is now 0.15/10 um, which brought the residue to 15 mV. The wider built-in
   offset below raises it again to 25 mV, and the shift at ff_hot is 71.2 ps, against 4.5 ps at tt,
   where the row holds it.

Sink creep after a 10 mA echo
   With the pair's well on its tail, the tail followed the clipped TIA output 0.27 V down, and the
   well's charge reached the integrator through the sensing side's mirror over about a microsecond.
   The sink rose 630 nA within 2 us of a 10 mA echo (ff_cold, transient), against a budget of
   about 30 nA. The wells are now at vdd, the pair runs at 100 nA and the integrator receives a
   fifteenth of each side's current, which left 33.5 nA at ff_cold, and 37.1 nA once the built-in
   offset below was widened. With a twentieth the step is 29.8 nA at ff_cold (transient), where the
   integrator's slew alone sets it (18.4 nA at tt).

Sink not fully off in the dark at fast, hot silicon
   In the dark the integrator's output device falls into triode and holds the sink's gate a few tens
   of millivolts up. With three pair units against four the gate rested at 65 to 90 mV, and the 8/2 um
   sink conducted 47 nA at tt and 0.42 uA at ff_hot (operating point). Five units on the reference
   side lower the gate to 40 to 55 mV and the sink to 14 nA at tt and 0.25 uA at ff_hot, at the cost
   of a dead zone near 2 uA and about 3 uA left uncancelled at 100 uA (tt). With ``alc`` low the gate
   sits at 1.4 mV and the sink still leaks 78 nA at ff_hot. Its shot noise, about 0.3 pA/rtHz, is far
   under the channel's own, and the dark noise reads 103.1 nA at ff_hot (``noise``).

Light step took about 480 us
   The integrator slewed at about 1 mV/us from a dark rest 0.5 V below the sink's working point, so
   100 uA of background switched on saturated the TIA, 2 uA echoes 1, 19 and 199 us later gave no stop,
   and the loop needed about 480 us (tt). Light switched off, power-up under light and ``alc`` switched
   back on took the same path. The slew cannot simply rise, because it also sets the sink's step after
   a clipped echo, which switches the whole tail for up to 15 ns. The loop now has a boost that only a
   persistent error starts. Two detectors compare the pair's side currents, and one falls when a side
   carries three times the other's current long enough to discharge the node at a fifth of the tail,
   1.7 us at tt and 2.8 us at ss_cold, while a 10 mA echo under light moved it by under 10 mV
   (front-end transients as below). While either is low, 1.4 uA more flows into the pair's own tail, an
   8/4 um diode joins each side's narrow units, and copies of these diodes drive the gate at up to
   140 mV/us. Six more detector units while boosted hold the boost until the pair is within 20% of
   balance. A dark current of 5.6 uA (tt) into the TIA input keeps the sink conducting in the dark, so
   the gate rests at 0.29 to 0.35 V and not near zero. The ``light_step`` bench switches 100 uA on and
   off and places 2 uA echoes 10 and 50 us after each edge. The attempts before this one were
   transients of the front end alone (both TIAs, the loop and the bias block, schematic), 100 uA on at
   2 us and off at 40 us:

   * A separate boost pair (2/1 um units, 1.4 uA, wells on its tail) with mirrors of its own settled in
     about 2.5 us at tt, but it handed over 5 mV (lit) and 12 mV (dark) of TIA output away from the
     slow loop's balance, because a built-in offset of five units against four is larger in moderate
     inversion. Its idle 1 um copies leaked 50 nA into the gate at ff_hot.
   * One-to-one copies of the twenty narrow units put a pole near the boosted crossover on the 1 pF
     diode node. The loop overshot to 38 mV at tt, and at ss_cold the narrow diodes' voltage held the
     slew to 50 mV/us.
   * The wide diodes with 9% of hysteresis kept the boost on in the dark, where the gate is low and the
     copies' drains sit far from their diodes', so the boosted balance lies about 9 mV off.
   * Nineteen switched units in each of the integrator's own copies moved the TIA output by 5 to 45 mV
     after the boost ended, from the units' channel charge (tt, ff_hot).
   * A 0.5 pF capacitor switched onto each detector while boosted pulled both detectors down, and the
     boost oscillated. A PMOS cascode on the boost's source copy, gate at vss, left a node floating,
     and the operating point at ss_cold with 100 uA failed.

   After the light is switched off the boost still hands over 9 mV (tt) to 12 mV (ff_hot) above the
   balance in the dark, where the slow loop, with the sink at a few microamps, takes hundreds of
   microseconds to remove it.

Background left 25 mV at fast, hot silicon
   The built-in offset of three pair units against five and the leakage of the device that held the
   gate low left about 25 mV at the TIA output at ff_hot, and a 2 uA echo moved by 52 ps with 20 uA,
   72 ps with 100 uA and 134 ps with 200 uA (``background``, ff_hot, extracted core); with 100 uA the
   crossed corners gave 65.5 ps (ff, bcs, 1.14 V, 85 C), 66.5 ps (ff, wcs, 85 C), 30.4 ps (fs, 85 C)
   and 9.2 ps (sf, 85 C). The pair's two sides are now equal, and the dark current makes the loop hold
   the TIA output at the same balance in the dark and under light, so what reaches the echo is the
   change of that balance between 0 and 100 uA. Operating points of the front end showed 22 mV of
   change at ff_hot at first, from four causes. The 0.5/4 um mirror units sat at 46 mV of V_GS and gave
   1.4 to 2 times their ratio, more as the gate rose, and every NMOS unit of the integrator's mirrors
   is now 0.15/20 um. An NMOS switch at V_GS 0 leaked 4 to 7 nA into the gate, and each boost switch
   now has its far side held at the opposite rail while idle. The 8/2 um sink's gate leaked 1.7 nA at
   200 uA, and the sink is 4/1 um. The 0.15/10 um device that held the gate low leaked 1.5 nA, and a
   switch in the sink's source now cuts it while ``alc`` is low. The balance now moves by 1.2 to 3.2 mV
   between 0 and 100 uA at every corner and by 9.2 mV at 200 uA (ff_hot), in operating points of the
   channel with the drawn core extracted. In ``background`` (extracted core) the shift under 100 uA is
   now 3.0 ps at tt, 2.7 ps at ss_cold, 3.7 ps at ss_hot, 2.7 ps at ff_cold and 15.1 ps at ff_hot, and
   at the crossed corners 15.0 ps (ff, bcs, 1.14 V, 85 C), 13.7 ps (ff, wcs, 85 C), 9.1 ps (fs, 85 C),
   5.2 ps (sf, 85 C), 5.2 ps (ss, bcs, 85 C), 4.0 ps (ss, bcs, -40 C), 3.0 ps (sf, -40 C), 2.9 ps (fs,
   -40 C), 2.2 ps (ss, wcs, 1.26 V, -40 C) and 2.2 ps (ff, wcs, -40 C). What remains at fast, hot
   silicon comes from the sink's output conductance (next entry) and the few millivolts of balance.

Sink's output conductance takes signal at fast, hot silicon
   At ff_hot the TIA input sits at 0.40 V, close to the sink's saturation voltage at 100 and 200 uA,
   and the sink's output conductance (48 uS at 100 uA, 259 uS at 200 uA, operating point) takes an
   estimated 1% and 5% of the echo's current from the TIA. The echo then comes late and narrow under
   light. Sinks of 16/2 and 24/2 um halve the conductance at 100 uA, but the dark gate then sits at
   0.12 to 0.15 V, below the mirrors' saturation, and the balance moved by 4.5 to 5.8 mV. A cascode
   would need roughly 0.45 V at 200 uA where the input has 0.40 V, and was not tried. The sink stays
   4/1 um. With 200 uA (``background`` with ``--at background=200u``, extracted core) the shift is
   10.2 ps at tt, 4.8 ps at ss_cold, 19.4 ps at ss_hot, 5.8 ps at ff_cold and 66.3 ps at ff_hot
   (134 ps before), so the goal of 20 ps is missed at ff_hot.

Operating point in the cold dark did not converge
   With the detectors and their gates added, the operating point at ss_cold failed in the dark (gmin
   and source stepping), and the transient operating point left the gate at 0.19 V with the sink at
   33 nA, where the same circuit settled at 2.9 uA once the light had been on and off. A weak pull-up
   (0.15/20 um from the loop's bias diode, a few nanoamps) on each detector holds it high while the
   pair carries almost nothing, and the operating points converge at every corner with 0, 100 and
   200 uA.

Noise with background left out the background
   The ``background`` bench's noise under 100 uA gave the circuit's noise alone, because the bench's
   current source is noiseless. The bench now adds the background's shot noise, sqrt(2 q I) over the
   channel's noise bandwidth (the integral of Zt^2 to 1 GHz over the midband Zt^2, 245 to 274 MHz), in
   quadrature, and prints both parts.

Dark noise raised by the dark current
   The dark current and the sink that takes it back add their shot noise at the TIA input. The dark
   noise rose from 103.0 to 108.2 nA at tt, 89.9 to 92.4 nA at ss_cold, 102.0 to 106.7 nA at ss_hot,
   100.3 to 105.9 nA at ff_cold and 102.1 to 110.8 nA at ff_hot (``noise``, extracted core), against
   the row's 200 nA. Half the current (2.8 uA) roughly halves the rise, but it slowed the loop's
   settling in the dark and left about 1 mV more of the boost's residue after light off (front end, tt,
   ff_hot).

Light step bench stopped at the boost's start
   With steps bounded at 20 ns between the echoes, the ``light_step`` run at ff_cold stopped with
   timestep too small 0.23 us after the light came on (at the photodiode node). A pulse source without
   load now sets a breakpoint every nanosecond for a microsecond after each light edge, and ff_cold
   completed (149 s of CPU). ss_cold then stopped the same way 3.1 us after the light went off, and with
   a 10 ns bound ss_cold completed (155 s of CPU) but ff_cold stopped 1.6 us after the light went off.
   A run of the same deck that saved the loop's nodes showed that instant to be the start of the boost,
   with ``fast`` rising through 0.3 V, so the failure followed the circuit and not the step bound. A
   25 fF cap_cmim on each detector node, as in the loop's first cut, slows the regenerative start of
   the boost, and the same run then passed that instant.

Light step goal at 10 us missed at the slow corners
   In the ``light_step`` runs (extracted core) the 2 uA echoes 50 us after each edge come within 3.8 ps
   of the dark echo at four corners and 14.5 ps at ff_hot, and every echo gives one stop1 and one stop3.
   Ten microseconds after an edge the loop has settled at tt (17.6 ps, after the light went off), ff_cold
   (2.5 ps) and ff_hot (-18.7 ps), but not at ss_hot (34.9 ps) or ss_cold (461.5 ps, after the light came
   on). At ss_cold the pair's tail is smallest, so the detector takes longest and the boost slews
   slowest, and 10 us after the edge the sink is still short of the background. A faster detector (a
   larger share of the tail, or less capacitance) would meet the goal at the cost of a smaller margin
   against a clipped echo, and was not tried.

Echo pair residual from 50 ns grew at ff_hot
   With the loop of this section the printed residual of the echo pairs from 50 ns is 71.1 ps at
   ff_hot against 55.9 ps before (``echo_pair``, extracted core), while the pairs' row figure from
   100 ns stays at 4.3 ps and all ten pairs are found; tt (23.5 ps) and ff_cold (22.1 ps) moved by
   about 1 to 2 ps. The cause was not investigated, and ss_cold and ss_hot were not run.

Echo pairs under the table's rule
---------------------------------

Figures in this section are from ``echo_pair`` runs and from 110 ns transients of a 10 mA or a 1 mA
echo with a 2 uA echo 100 ns later, all with the drawn core extracted, at the corner named. The
residual walk of a pair is taken as the walk table is applied: a width between the lone echoes of the
first two table amplitudes is interpolated, and a width below the first is looked up at the first
entry and never extrapolated. "Network residue" is the low comparator input's offset from its rest
with no weak echo present.

Pairs at 100 ns below the table
   Under the table's rule the pairs 100 ns after a 10 mA and a 1 mA echo came 115.0 and 110.1 ps late
   and 210 and 202 ps narrower than the lone 2 uA echo (tt), so ``pair_walk`` read 115.0 ps against
   50 ps, and the 50 ns pairs 564 ps. The slope of the first two table amplitudes had taken all but
   7.3 ps of it back. The hold opened at 6.19 ns, 1 ns after the TIA output began to fall. Until then
   the signal side of the post-amp input took charge through its 99 kOhm and from the resistor's own
   capacitance (about 9 fF at each end in the kit's model), whose gate end followed the input 0.4 V
   down through the hold's NMOS, and the threshold networks took charge the same way. At release the
   post-amp input held about 3.9 mV, and the network residue was -33 mV at 55 ns and -7.8 mV at
   105 ns. With the gates driven from ideal sources, as a what-if outside the project, opening at
   5.5 ns left -14 and -2.1 mV there, and opening at 5.3 ns -0.9 and +1.2 mV. Restoring the post-amp
   input through a transmission gate of a few kOhm for 15 ns after release left -8.5 and -4.5 mV,
   and holding the couplings 8 ns past the fall of stop2 left -46 and -12.7 mV. The opening time
   counts far more than anything done after the echo.

Hold opened from the post-amp outputs (first attempt)
   The hold cell now senses the post-amp outputs and opens the gates before stop2. An inverter on
   ``outn`` from vdd opened them at 5.48 ns (tt), but the outputs rest at 0.65 V at ff_hot, under its
   trip, and it held the gates open at rest. An inverter on ``outn`` supplied from ``outp`` trips at a
   threshold voltage of difference, which at ss_cold came later than stop2. A ratio of currents holds
   at any common mode: the current of an NMOS on ``outp`` is mirrored at half against an equal NMOS on
   ``outn``, and ``clip`` rises near 0.3 V of difference. The post-amp's hold gates became PMOS alone,
   which turn themselves off once the input falls 0.2 V, so the resistor end stays near the common
   mode. The hold opened at 5.50 ns (tt), and ``echo_pair`` gave 10.3, 17.1 and 22.2 ps from 100 ns at
   tt, ss_cold and ff_hot, 86.6, 74.5 and 194.4 ps from 50 ns, and both 100 ns pairs below the table
   at each (18 ps narrower at tt). The target of pairs inside the table was missed.

Both gate polarities from their own comparison, 4 pF coupling (second attempt)
   ``clip`` drove ``track`` and ``hold`` followed one gate later. A second, mirrored comparison now
   pulls ``clip_b`` down and drives ``hold`` directly, which opened at 5.46 ns and left -3.5 mV at
   55 ns and -0.13 mV at 100 ns (transient, tt). Most of the rest was charge from the resistor's end
   capacitance, so the post-amp coupling became 4 pF with 49.5 kOhm. The time constant and the
   high-pass corner stay, the resistor's capacitance halves, and the input's residue fell from 0.66
   to 0.20 mV at 55 ns (tt). ``echo_pair`` gave 1.3 ps from 100 ns and 2.6 ps from 50 ns at tt with
   every pair inside the table, and 8.3 and 48.9 ps at ff_hot, where both 100 ns pairs came 15 ps
   narrower than the table. It was not kept. With the same ratios at twice the current, a lone 2 uA
   echo at ss_cold opened the hold (transient): ``clip_b`` need only fall a threshold voltage below
   vdd to turn the hold's pull-up on, and it fell from 0.97 to 0.35 V. A ratio of two on that side
   is too close to a weak echo.

Weak echo near the detector's trip (third attempt)
   Both comparisons now trip at three times the current ratio, and each detector device is 3 um wide
   for faster edges. During a lone 2 uA echo ``clip`` stays under 0.17 V and ``clip_b`` above 0.93 V
   at tt, ss_cold, ss_hot and ff_hot (transient). The hold opens at 5.53 ns at tt, 5.63 ns at ss_cold
   and 5.50 ns at ff_hot, 0.35 to 0.65 ns before stop2, for a 10 mA echo starting at 5 ns. With the
   4 pF coupling and the PMOS gates this is the circuit kept:

   ===========  ==============  ================  =====================  ======================
   corner       from 100 ns     from 50 ns        pairs below the table  pairs below the table
                (ps)            (ps)              from 100 ns            from 50 ns
   ===========  ==============  ================  =====================  ======================
   tt           1.1             21.5              2                      6
   ss_cold      0.6             16.0              1                      5
   ss_hot       13.4            47.3              2                      6
   ff_cold      1.1             1.8               0                      0
   ff_hot       22.8            100.6             2                      6
   ===========  ==============  ================  =====================  ======================

   All ten pairs give one stop1 and one stop3 at every corner. Every residual from 100 ns is within
   50 ps, but 100 ns pairs still come narrower than the lone 2 uA echo at four corners: by 0.4 and
   1.8 ps at tt, 0.5 ps at ss_cold, 25.0 and 25.6 ps at ss_hot and 41.0 and 42.2 ps at ff_hot. The goal from 50 ns is met at four corners
   and missed at ff_hot (100.6 ps, 50 ns after a 10 mA echo). What remains is the threshold networks'
   own charge before the gates open and the rest of the post-amp input's: at ff_hot the low
   comparator input sits 5.8 mV under its rest at 55 ns and 1.5 mV at 100 ns (transient). With the
   gates opened from ideal sources at 5.2 ns it sits 1.9 mV above its rest at 100 ns, so a trip
   nearer the weak echo, or a faster comparison, would be needed to lift the 100 ns pairs into the
   table at ff_hot, and three attempts have been made.

Cost of the comparison and the larger coupling
   The two comparisons draw about 0.8 mA at rest, and the idle power at tt rose from 8.63 to
   9.63 mW (``power``). The 4 pF coupling raised the transimpedance at the low comparator input
   from 60.9 to 64.3 kOhm at tt and from 52.2 to 55.6 kOhm at ff_hot, the bandwidth fell from 255
   to 250 MHz at tt and from 218 to 215 MHz at ff_hot (``ac``), and the post-amp high-pass corner
   rose from 878 to 908 kHz at ff_cold and from 864 to 893 kHz at ff_hot (``postamp_block``), under
   its 1 MHz row. The kit's cap_cmim model has no bottom-plate capacitance, and the bottom plates
   of both couplings sit on the TIA outputs, so that load, twice the earlier one, is first seen
   with the drawn front end. At tt the walk bench gave 13 of 13 table echoes, 12 of 12 rising
   widths and 7.81 ps of residual walk, ``echo`` 7 of 7 windows with a 1 us recovery shift of
   4.1 ps, ``bump`` no stop edge at 10 mV matched or 4 mV mismatched, ``background`` 4 of 4
   windows with a 4.4 ps shift, ``noise`` 100.8 nA and ``startup`` 0.012 us with a 0.14% branch
   share. The other corners of these benches, ``clamp``, ``offset``, ``weak_echo`` and the model
   benches were not run on this circuit.

Echo pair runs
   The pair runs end 25 ns after the weak echo starts (40 ns before), breakpoints every 200 ps through
   the strong echo's first 20 ns join the weak echo's 100 ps grid, and the step bound between them is
   1 ns (0.2 ns before). Against the 0.2 ns bound on the same circuit (first attempt, tt) stop1 moved
   by up to 1.2 ps and the width by up to 2.4 ps, both in the 50 ns pairs, and the bench took 194 s
   of CPU against 202 s. The circuit kept took 210 s at tt, 241 s at ss_cold and ss_hot, 606 s at
   ff_cold and 214 s at ff_hot (user time on a machine shared with other runs, where ff_cold took
   392 s for the second attempt), against about 280 s a corner in the last clean-clone run.


Couplings held open after the light went off
   With the hold opened from the post-amp outputs and the boosted ambient loop together, the
   ``light_step`` run at tt lost both echoes after the light went off, and with a 10 ns bound it
   stopped with timestep too small 3.3 us after the edge. A transient of the light going off with the
   loop settled at 100 uA showed the cause (tt). The boost pulls the TIA output back over about 2 us,
   the coupling drags the post-amp input below its rest, and the overload detector opens the hold. The
   time-out ran only from stop2, which never rose, so the couplings stayed open, the post-amp input
   floated at 0.33 V against 0.75 V and stop1 stayed high to the end of the run. The time-out now runs
   from stop2 or the detector (``over``), and a long, narrow device empties it over about 0.1 us, so a
   detector that chatters at its trip while the loop settles cannot restart it. The 2 uA echo 10 us
   after the light went off was then ranged (transient, tt), and ``light_step`` found 4 of 4 at tt
   (shift 2.7 ps) and ss_cold (2.9 ps). ``over`` takes the detector's complement, which already
   drives larger gates, to keep load off the node that opens the couplings. A first form on the
   detector's own output gave the same pair residual at tt (16.8 ps against 17.1 ps), so no effect
   of that load was measured.

Echo pairs after the loop and the hold were merged
   The pair residual from 100 ns read 1.1 ps at tt with the new hold and the old loop, and 17.1 ps at
   tt and 45.3 ps at ff_hot with both (``echo_pair``, extracted core), the row still met. The residual
   from 50 ns read 77.5 ps at tt and 166.3 ps at ff_hot against 21.5 and 100.6 ps. Both values with
   the time-out's first form (16.8 ps at tt) were alike, so the loop, not the time-out, is the likely
   cause, but this was not run apart.

Power-up
--------

Figures in this section are from the ``startup`` bench with the drawn core extracted: the bias core is
held off with the supply up and released at t = 0, and a 2 uA echo follows 2 us later.

Hold latched at start-up, ended only by its time-out
   While the bias starts, the high comparator's inputs sit near 0 V, below its input range, and both of
   its outputs fall, so the hold reads stop2 as high and opened every coupling 30 ns after the release
   (tt). The open networks left the comparator inputs floating, and only the hold's time-out closed them
   again, 0.45 us after the release. Every other bench starts from the operating point, so a slow or
   broken time-out would have left the channel held with no bench to show it. The bias block now holds
   a third input of the hold's gate, ``arm``, low until the high threshold has built, and in the dark the
   hold stays closed from the release on at every corner.

Guard armed before the threshold had built
   The first guard charged 0.4 pF from one core unit (1 uA) and armed the hold 118 to 299 ns after the
   release, while the high threshold stood at 0 to 28 mV, and at ff_cold the hold opened once in the
   dark. Each DAC reference charges the gates of its arrays from its own 1 uA (low) or 4 uA (high), so
   the high threshold is half built only 0.39 to 0.64 us after the release and the low one reaches 99%
   after 1.6 to 2.1 us (later at ss_cold). The core current spreads from 13 to 29 uA over the corners
   while the reference current stays near 1 uA. The guard capacitor is now charged by a quarter of a
   DAC reference unit, which arms the hold 0.73 to 1.04 us after the release with the high threshold 92
   to 99% built.

Weak echo early 2 us after the release at the slow corners
   The low threshold is still building when the echo arrives. At ss_cold it reads 57.0 of 59.1 mV
   2 us after the release, because the DAC's PMOS reference starts only once its NMOS reference has
   built, and stop1 comes 17.6 ps early against the same echo from the operating point, 14.2 ps at
   ss_hot and 1.7 to 4.7 ps at the other corners. That leaves 2.4 ps to the 20 ps of the
   ``channel_ready`` row at ss_cold. Nothing was changed for it. A faster build needs more current into
   the DAC references while they start, with its overshoot gone by 2 us.

Echo under background light lost after power-up
   With 100 uA of background present before the release, the ambient loop starts from its dark rest,
   the TIA output stays near 0.07 V against the dummy's 0.48 V (tt, before the guard), and the 2 uA
   echo 2 us after the release gives no stop at any corner, so ``channel_ready`` reads 1 of 2 at every
   corner. The same echo from the operating point under the same background is ranged at every corner.
   The sink's gate rose only 1.4 mV between 1 and 2.9 us after the release (tt, before the guard), so
   this case needs an ambient loop that settles from its dark rest within the 2 us.

Release under background stopped at a coarse step
   With a 50 ns step bound the release under background stopped with timestep too small at 0.98 us at
   ss_cold (trouble at the photodiode node), where ``arm`` rises at 0.99 us. That run is bounded to 5 ns.
   The dark release, which runs to 12 us so that a core that never starts fails the 10 us row, and the
   two runs from the operating point keep the 50 ns bound, with breakpoints every 100 ps through the
   echo. A corner of the bench took 49 to 85 s of CPU, against 55 s at tt for the bias-only bench.


Ambient loop far from its working point after the release
   With the boosted ambient loop the ``startup`` run gives ``channel_ready`` 1 of 2 at tt and ff_cold,
   where the dark echo comes within 5.0 and 3.9 ps and the echo under 100 uA gives no stop, and 0 of 2
   at ss_hot and ff_hot, where neither echo gives a single stop1 and stop3. After the release the
   integrator starts far from its working point, the slow path moves the gate by about 1 mV/us, and the
   boost starts only once an error has lasted about 2 us. No echo is ranged before ``arm``, so the
   attempts let the loop acquire its working point while ``arm`` is low, each judged by a ``startup``
   run at tt:

   * The boost forced on while ``arm`` is low (a third input on the boost's NAND). The held operating
     point then put the gate at 1.06 V (dark) and 1.10 V (100 uA), and at 140 mV/us the gate was still
     moving 2 us after the release. Neither echo gave a stop, 0 of 2.
   * The boost forced on, 11 uA more in the pair's tail, a diode of a tenth of the sink on the gate and
     0.7 uA into it. The dark echo came within 5.8 ps, but the echo under light 320.2 ps early, 1 of 2.
     The TIA output was clipped at 0.07 V for about 0.6 us while the gate charged, and transients of
     the channel with a larger tail showed the cause. The boost's 8/4 um PMOS copy carries at most some
     13 uA, and the post-amp output stays clipped until about 1 us after the release and recovers with
     a time constant near 0.25 us.
   * As the second, with 45 uA more in the tail, a wide copy of each side (16/1 um PMOS diode and
     output, two 8/4 um NMOS units) on the gate while ``arm`` is low, and a diode of about a fortieth
     of the sink with 0.18 uA. Under light the gate reaches its working point 0.3 us after the release.
     The dark echo comes within 7.2 ps and the echo under light 20.1 ps early, 1 of 2.

   After the third circuit's acquisition under light the TIA output is handed over about 14 mV below its
   balance, which is the proportional loop's own error at 100 uA, and the post-amp is still 4 mV from
   rest 2 us after the release (transient of the channel, tt). At the other corners the third circuit
   gave 0 of 2 at ss_hot (dark -24.7 ps, light -144.0 ps) and ff_hot (dark -22.5 ps, light +69.8 ps),
   and at ss_cold and ff_cold the ``startup`` run did not complete. At ss_cold the held operating point
   failed, and at ff_cold a release stopped with timestep too small at 0.71 us, both with trouble at
   the photodiode node, which also left ``bias_startup`` and ``hold_armed`` unmeasured. The second
   circuit converged at ss_cold but gave 0 of 2 there (dark -26.2 ps, no stop under light), and its
   dark release at ff_cold stopped the same way at 0.69 us. Neither circuit was kept, because each
   lost the ff_cold run, and the loop is as it was before the attempts, with ``channel_ready`` open.
   The ``ac`` testbench places the loop on its own, so a loop that takes ``arm`` also needs that input
   there.

Held operating point at ss_cold fails with the boosted loop
   With the boosted ambient loop and no acquisition, the held operating point of the ``startup`` run at
   ss_cold fails (timestep too small at the transient's operating point), so ``bias_startup``,
   ``bias_startup_off``, ``hold_armed`` and ``channel_ready`` are not measured there. The cause was not
   found. On the merged channel the failed operating point became a transient one and left the core
   running at t = 0, so ``bias_startup`` read the run length. A nodeset of 0.3 V on the integrator's
   gate now lets the held operating point converge: the core starts in 0.0135 us at ss_cold, while the
   dark echo 2 us after the release comes 701 ps early and the echo under light gives no stop
   (``startup``, ss_cold).

Overload width over temperature
-------------------------------

Figures in this section are from tt transistors at 1.2 V with the drawn core extracted. The stage
figures come from channel transients of one 10 mA and one 400 uA echo of the ``walk`` shape at
-40, 27 and 85 C, and the residuals from ``walk`` runs at each temperature with ``allchecks=1``, the
27 C width table applied to the other two.

Overload width followed the TIA's rest point
   With the 27 C Walk_vs_Width table the channel left -176.9 ps at -40 C (10 mA) and 214.1 ps at
   85 C (410 uA), and the width of a 10 mA echo read 12.68, 14.61 and 16.79 ns at -40, 27 and 85 C
   (400 uA: 11.45, 12.90 and 14.50 ns). The stop3 edge of each echo was traced back through the
   chain, each stage taken at the time its own output is back near rest. The change of width against
   27 C splits as follows (ns):

   ===================================================== ======= ======= ======= =======
   stage                                                 10 mA   10 mA   400 uA  400 uA
                                                         -40 C   85 C    -40 C   85 C
   ===================================================== ======= ======= ======= =======
   TIA input back within 50 mV of its rest               -1.36   +1.31   -0.93   +0.77
   TIA output from there to within 5 mV of its rest      -0.50   +0.81   -0.46   +0.78
   post-amp, hold and threshold network                  0.00    -0.01   0.00    -0.01
   low comparator, input crossing to stop3               -0.02   +0.07   -0.02   +0.06
   stop1                                                 -0.04   +0.01   -0.03   0.00
   width                                                 -1.93   +2.18   -1.45   +1.60
   ===================================================== ======= ======= ======= =======

   The post-amp comes out of saturation once the TIA output is within a few millivolts of rest, and
   the hold's gates close at the fall of stop2, 0.3 to 0.8 ns before stop3, so that group takes the
   same 0.44 ns at every temperature. The drift is the TIA's recovery. After a 10 mA echo the clamp
   lets go of the input (20 uA) at 0.684, 0.695 and 0.700 V, while the input's rest point, the V_GS
   of the input device, is 0.505, 0.476 and 0.449 V. R_F then drains 0.179, 0.219 and 0.251 V of
   excess from the input node into the clipped output, at a rate that falls with the rest point
   too. The old gate replica held the clamp's own onset steady, but its 40 kOhm offset carried a
   mirror current that rises with temperature, so the offset above the rest point grew by 110 mV
   from -40 to 85 C. At 400 uA the clamp barely conducts, and the input's excursion and the slower
   discharge at 85 C set the stretch and move its onset.

Clamp gate from an ideal source
   With the gate held at 0.435 V at -40 C and 0.327 V at 85 C (0.381 V at 27 C, where the
   channel is unchanged) the 10 mA width read 14.87 and 13.32 ns, so a gate that falls with
   temperature holds the width, and this slope overshoots at 85 C by 1.3 ns. At 400 uA the -40 C
   width moved only from 11.45 to 12.56 ns, because the clamp there barely conducts.

Gate diode drawn as eight fingers
   The gate is now a diode-connected NMOS in weak inversion on the 5 uA mirror with an rppd under
   its source. On single-finger devices 48 um with 19 kOhm gave 0.404, 0.382 and 0.362 V and 10 mA
   widths within +0.09 and -0.05 ns of 27 C (transients). Written as eight fingers, the same width
   stood 41 mV higher (0.445, 0.423, 0.404 V) because of the narrower fingers, and ``walk`` gave
   15.45 ns at -40 C and 15.64 ns at 85 C at 10 mA, 0.8 and 1.0 ns above the old 27 C curve, with
   the input peak at 10 mA at 1.271 V at ss_cold (``clamp``). That run at 27 C was stopped, and the
   diode is 160 um in eight fingers with 23 kOhm.

Overload width after the new gate
   The gate reads 0.406, 0.383 and 0.363 V. The 10 mA width is 14.73, 14.61 and 14.59 ns at -40,
   27 and 85 C (410 uA: 12.66, 13.01 and 13.15 ns), and the 27 C table is the same as before within
   15 ps of width and 0.1 ps of delay. With the 27 C width table the residual is 65.4 ps at -40 C
   (1.7 mA) against -176.9 ps, and from 287 uA up at 85 C it is within 22.8 ps against 214.1 ps.
   The worst at 85 C is now 150.8 ps at 16.8 uA (156.7 ps before), where weak echoes come late and
   wide, which the clamp does not reach. At -40 C the echoes from 0.6 to 10 mA are 0.12 to 0.17 ns
   wider than at 27 C and their stop1 comes 33 to 40 ps later. The rise-time and combined modes are
   unchanged: -77.4 ps at -40 C (10 mA) and 115.4 ps at 85 C (2 uA).

   The clamp no longer follows the PMOS corner, because the old replica's PMOS is gone. At rest the
   clamp carries 2.4 uA at ff_hot (0.08 uA before) and 0.1 nA at ss_cold, and the input peak at
   10 mA is 1.231 V at ss_cold (1.043 V before) and 0.956 V at ff_hot (1.125 V before). At ff_hot the
   rest current costs 0.4 kOhm of transimpedance and 5.3 nA of noise (114.0 against 108.7 nA). A
   gate that falls with temperature and also follows the PMOS corner would win back that margin.

   The echo environment's rows hold with the new gate. ``echo_pair`` gives 10 of 10 pairs and 17.2 ps
   from 100 ns at tt and 20.6 ps at ff_hot (17.1 and 45.3 ps before), and 77.1 and 170.1 ps from
   50 ns. At ss_hot it gives 41.0 ps (40.9 ps before), and at ss_cold 44.8 ps against 30.9 ps,
   where the clamp's gate stands at 0.447 V against 0.259 V and the 10 mA echo drives the input
   higher. ``background`` at ff_hot gives 4 of 4 windows and a 13.1 ps shift (14.2 ps before), and
   ``light_step`` at ff_hot 4 of 4 echoes and -12.6 ps 50 us after a light edge (-14.1 ps before).

Clamp gate not kept
   In the clean-clone run with this gate and the post-amp bias of the next section, the ``startup``
   bench stopped at ss_cold: the operating point of the held bias core did not converge, so
   ``bias_startup``, ``bias_startup_off`` and ``hold_armed`` had no value, and ``ready`` stopped the
   same way there. ``light_step`` at tt stopped with timestep too small at the photodiode node 3.2 us
   after the light went off, at a 20 ns and at a 5 ns step bound, and passed at 10 ns. With the old
   gate and the new post-amp bias, ``startup`` at ss_cold and ``light_step`` at tt (20 ns) both ran;
   with the new gate and the old bias, ``startup`` at ss_cold stopped at 0.94 us with timestep too
   small at the photodiode node. The gate was taken out again, so the overload width drifts with
   temperature as before (12.68, 14.61 and 16.79 ns at 10 mA), and why the gate stalls the solver
   there was not found. A gate that falls with temperature and keeps the clamp off while the input
   node slews after a light edge or at power-up is where a next attempt would start.

Delay and rise over temperature
-------------------------------

Figures in this section are from the tt process at 1.2 V with the drawn core extracted. Walk figures
are ``walk`` runs with ``allchecks=1`` at 27, -40 and 85 C, judged against the 27 C tables by
``measure.walk_temperature``. The block shares come from channel transients of the four table echoes
named below (2, 8.27, 34.2 uA and 10 mA), in which one block's devices run at -40 or 85 C through the
kit's device temperature offset and every other block stays at 27 C. Probes marked "ideal" add an
ideal current to a bias output in a scratch copy of the bias block, to learn which law a block needs.
None of them is in the product.

Weak echoes late at 85 C
   With the 27 C tables the combined mode left 114.9 ps at 85 C (2 uA, width table) and -77.5 ps at
   -40 C (10 mA, rise-time table), and the width mode 214.1 ps (85 C, 410 uA) and -176.9 ps
   (-40 C, 10 mA). The 2 uA echo at 85 C came 114.9 ps late and 93 ps narrower. A width below the
   table's first entry takes that entry, so none of the delay was taken back. The shares of the stop1
   shift (ps, stop1/rise) were:

   ==========  ======  =============  ===========  ===========
   block       2 uA    8.27 uA        34.2 uA      10 mA
   ==========  ======  =============  ===========  ===========
   85 C
   bias        -190.8  -103.4/-200.8  -71.1/-45.4  -36.5/-23.9
   tia         75.2    40.7/79.9      25.3/22.9    4.5/0.2
   postamp     188.3   68.3/550.3     36.8/55.0    6.2/5.6
   dac         20.0    8.4/27.5       4.7/6.9      1.5/6.4
   comparator  42.9    33.6/17.2      26.6/6.3     16.3/18.3
   rest        -0.7    -0.7/27.1      -0.6/8.1     -0.2/2.7
   channel     114.9   46.0/289.4     21.8/49.5    -7.4/1.5
   -40 C
   bias        349.2   168.2/836.3    112.8/103.7  59.2/60.6
   tia         -54.2   -31.0/-49.9    -19.4/-16.1  -3.1/0.1
   postamp     -152.7  -60.6/-226.7   -32.2/-43.1  -4.2/-3.2
   dac         -18.7   -7.9/-26.5     -4.3/-6.8    -1.3/-5.6
   comparator  -41.1   -29.2/-18.8    -22.3/-7.4   -12.2/-19.2
   rest        1.2     1.2/-24.5      1.1/-8.6     0.4/-3.1
   channel     28.0    29.8/2.3       30.8/10.8    39.3/26.0
   ==========  ======  =============  ===========  ===========

   "Rest" is the ambient loop, the hold and the TDC inverters. The shares do not add up, because the
   bias sets the current of every other block. The core is a beta multiplier near weak inversion, so its
   current is close to PTAT (15.3, 19.8 and 24.0 uA at -40, 27 and 85 C). That holds the
   transconductance of a device in weak inversion but not of the post-amp and comparator pairs or the
   TIA's input device, which run in moderate to strong inversion, where mobility falls faster than the
   current rises. At 85 C the channel's midband gain at 2 uA fell 7% (124.3 to 115.6 mV at the low
   comparator input), which alone moved the 2 uA stop1 by about 64 ps, and two pure delays, which no
   table takes back, added the rest: the TIA's output crossed 19 ps later (bandwidth 337 to 298 MHz in
   ``tia_block``, loop gain 33.0 to 31.6 dB) and the low comparator's own delay at 2 uA grew by 38 ps
   (preamplifier 4, first limiter 5, third stage 23, each driver inverter 3 ps). The thresholds held
   (Vth_L 56.3, 55.9 and 56.3 mV at -40, 27 and 85 C in these runs).

Rise at 10 mA long at -40 C
   At 10 mA the rise from stop1 to stop2 read 294.6 ps at -40 C against 268.6 ps at 27 C, and the
   rise-time table is flat there (5.6 ps of delay per ps of rise between 4.9 and 10 mA), so 26 ps of
   rise left -77.5 ps. The bias moved it most (60.6 ps of rise alone, the comparators -19.2 ps). Its PTAT current lowers the
   post-amp's tail current and with it the clipped output swing I x R_L2, 736 mV against 851 mV at 27 C,
   and the high comparator input reaches 400 mV 56 ps later on the same edge. With the post-amp alone
   given its 27 C current at -40 C (ideal) the rise read 235.9 ps and the residual +18.5 ps, while the
   comparators alone at their 27 C current made it -142.1 ps, because stop1 then comes earlier.

Attempts at the cause
   Each line is one probe or circuit, judged by the four echoes above (ps, residual against the 27 C
   width table, or rise-time table where given):

   * TIA cascode gate resistor 17.1 to 14.07 um at 85 C, so the cascode keeps its 27 C margin: 2 uA
     124.9 and 8.27 uA 118.1 against 114.9 and 106.3. The cascode is only 39 mV from triode at 85 C
     (118 mV at 27 C), but the lower gate pushes the input device into triode in its place.
   * TIA cascode 140 um with its replica widened alike: the 2 uA stop1 moved 104 ps from 27 to 85 C
     against 115 ps, and the TIA was 26 ps slower at 27 C from the drain capacitance. Not kept.
   * TIA current 15% over the core's at 85 C (ideal): 2 uA 103.8, 8.27 uA 112.2. The TIA's own share
     is mostly its damping. The cascode's output conductance rises 47% at 85 C, and from the operating
     point the amplifier's gain falls from about 47 to 39 while its output pole rises, so the phase
     margin grows (67.1 to 71.5 deg) and the closed loop slows more than the crossover (217 to 200 MHz).
   * TIA current held at its 27 C value at 85 C (ideal): 2 uA 151.0, worse.
   * Comparator current 15% over the core's at 85 C (ideal): 2 uA 103.8, 8.27 uA 98.3.
   * Post-amp current held at its 27 C value at 85 C (ideal): 2 uA 287.4. The post-amp's gain is what
     the PTAT core barely holds.
   * Post-amp current 10% and 20% over the core's at 85 C (ideal): 2 uA 59.8 and 59.7, the 2 uA echo
     back inside the table; 10 mA rise-time residual -13.5 ps.
   * Post-amp second stage alone held at its 27 C current (ideal): -40 C 2 uA 14.4, rise-time 21.4 to
     27.7 ps from 8.27 uA to 10 mA, but 85 C 2 uA 203.2 ps.
   * Both post-amp stages at their 27 C current at -40 C (ideal): rise-time residual 18.5 ps at 10 mA
     but 51.9 and 49.4 ps at 8.27 and 34.2 uA, where the higher gain shortens the rise.
   * Post-amp 15.6% over and comparators 15.5% under the core's at -40 C, and both 10% and 9.1% over
     it at 85 C (ideal, a steeper law for the comparators): -40 C rise-time residual 62.4, 60.9 and
     48.5 ps, 85 C 2 uA 52.3 ps. Not kept.

   So the post-amp needs more current than the core gives at both ends, for its swing when cold and
   for its gain when hot, and neither a PTAT nor a constant law gives both.

Overload width follows the TIA's current
   The 10 mA width runs 12.68, 14.61 and 16.79 ns at -40, 27 and 85 C. With the TIA alone given its
   27 C current (ideal) it read 13.63 ns at -40 C and 15.74 ns at 85 C, so about half of that spread
   comes from the TIA's PTAT current. Nothing was changed for it here.

Post-amp current from two laws, first cut
   The first cut fed the post-amp from three parts: 8 core units (PTAT), 10 units of a copy of the DAC
   reference (about constant, 11 uA), and 1.4 times the excess of a core copy over a reference copy,
   which is zero at -40 C and 1 uA at 27 C. The post-amp's current read 17.85, 20.40 and 27.50 uA at
   -40, 27 and 85 C, against 15.6, 20.1 and 24.4 uA from the core alone (14% and 13% more than the core
   gives at the two ends).

   ========================================  ==========  ==========
   walk over temperature (ps)                before      first cut
   ========================================  ==========  ==========
   27 C residual walk, width table           7.92        7.93
   27 C residual, combined                   4.6         4.59
   -40 C width mode, largest                 -176.9      -187.1
   -40 C combined mode, largest              -77.5       59.4
   85 C width mode, largest                  214.1       204.0
   85 C rise-time mode, largest              -29.1       58.0
   85 C combined mode, largest               114.9       108.5
   85 C combined, 2 uA                       114.9       59.8
   85 C combined, 4.07 to 8.27 uA            77 to 106   80 to 109
   ========================================  ==========  ==========

   Both ends overshot in the rise-time table. At -40 C every echo with a stop2 now came 35 to 59 ps
   late for its rise (59.4 ps at 3.4 mA, 28.7 ps at 10 mA), because the extra current raises the
   post-amp's gain as well as its swing. At 85 C the larger swing shortened the rise of the clipped
   echoes (265.8 ps at 2.4 mA against 279.1 ps at 27 C), where the table is flat, and left up to 58.0 ps
   between 1.2 and 3.4 mA. The 2 uA echo at 85 C is back inside the table, but the echoes from 2.85 to
   8.27 uA, which have no stop2 or a rise longer than the table's, still leave 67 to 109 ps. Their width
   grows at 85 C while their stop1 barely moves, from the TIA's slower loop and the comparator's longer
   recovery (their shares at 8.27 uA above), which no bias law of the post-amp reaches. The ``startup``
   run at tt read ``channel_ready`` 0 of 2, the dark echo 2 us after the release coming 20.4 ps early
   against 19.3 ps (1 of 2) on the circuit before. The reference copy starts only once the DAC reference has built, and until then
   the excess path gives the post-amp 1.4 times the core copy's 27 uA (from the sizes, not simulated
   apart).

Post-amp current from two laws
   The post-amp now takes 14 core units (PTAT), 5 units of the reference copy (5.7 uA) and 0.7 times
   the core copy's excess over the reference copy (0.65 uA at 27 C, 3.7 uA at 85 C). Its current reads
   16.74, 20.42 and 26.40 uA at -40, 27 and 85 C, 7% over the core alone when cold and 8% when hot.
   Every other output of the bias block is as before.

   ========================================  ==========  ==========  ==========
   walk over temperature (ps)                before      first cut   now
   ========================================  ==========  ==========  ==========
   27 C residual walk, width table           7.92        7.93        7.95
   27 C residual, combined                   4.6         4.59        4.58
   -40 C width mode, largest                 -176.9      -187.1      -181.6
   -40 C combined mode, largest              -77.5       59.4        38.7
   -40 C combined, 10 mA                     -77.5       28.7        -19.0
   85 C width mode, largest                  214.1       204.0       207.8
   85 C rise-time mode, largest              -29.1       58.0        33.0
   85 C combined mode, largest               114.9       108.5       108.0
   85 C combined, 2 uA                       114.9       59.8        65.5
   ========================================  ==========  ==========  ==========

   At -40 C the combined mode is within 50 ps at every echo (38.7 ps at 11.8 uA). At 85 C the
   rise-time mode stays within 33.0 ps. The 2 uA echo leaves 65.5 ps, because it is 9 ps narrower than
   the table's first entry and none of its delay is taken back, and the echoes from 2.85 to 8.27 uA
   still leave 67 to 108 ps in the width table, as in the first cut. So the combined mode misses its
   50 ps at 85 C, and the width mode its 100 ps at both ends. The width mode at -40 C is set by the
   overload width of the largest echoes (12.68 against 14.61 ns at 10 mA), which this change does not
   touch, and at 85 C by the onset of the overload stretch near 410 uA.

   The locked rows after the change (drawn core extracted), against the clean-clone run before it:

   =====================================  =============================  =============================
   row, tt/ss_cold/ss_hot/ff_cold/ff_hot  before                         after
   =====================================  =============================  =============================
   transimpedance (kOhm)                  64.35/68.74/67.64/60.62/55.64  65.07/74.79/68.72/62.69/60.50
   bandwidth (MHz)                        250.5/248.9/225.8/275.3/216.0  250.6/248.9/225.9/275.5/217.2
   TIA phase margin (deg)                 73.1/69.7/74.2/71.8/79.7       73.1/69.6/74.2/71.7/79.6
   noise (nA rms)                         106.0/90.5/104.8/103.5/108.7   106.0/90.2/104.7/103.4/108.9
   input peak at 10 mA (V)                1.088/1.043/1.149/1.012/1.125  1.088/1.043/1.149/1.012/1.125
   =====================================  =============================  =============================

   The cold corners gain most transimpedance because the post-amp's current no longer falls with the
   core's there. At tt the power reads 9.69 mW (9.64 before), and ``echo`` gives 7 of 7 windows at tt,
   ss_cold and ff_hot (shifts -0.3, -0.4 and -0.2 ps). The ``startup`` run at tt reads
   ``channel_ready`` 0 of 2, with the dark echo 20.3 ps early against 19.3 ps (1 of 2) on the circuit
   before, so that open row lost its count at tt by 1 ps. ``hold_armed`` reads 0.90 us (0.88 us before)
   and the core starts in 0.0117 us. ``startup`` was run at tt alone, and ``offset``, ``weak_echo``,
   ``echo_pair``, ``background``, ``light_step``, ``bump`` and ``model`` were not run on this change.

TIA cascode over temperature
----------------------------

Figures in this section are from the tt process at 1.2 V. The operating points, bandwidths and
loop gains are from ``tia_block`` and scratch copies of it (bias and TIA schematics), and the echo
transients and walk figures from channel runs with the drawn core extracted. The walk residuals are
``walk`` runs with ``allchecks=1`` judged against each circuit's own 27 C tables by
``measure.walk_temperature``. Probes marked "ideal" replace a device by an ideal source in a scratch
copy and are not in the product.

Headroom of the gain stage
   The TIA's output rests at the input's rest point, the V_GS of the input device, and that voltage
   is shared between the V_DS of the input device and that of the cascode. From -40 to 85 C the rest
   point falls by 56 mV while the V_DSAT of both devices rises with the PTAT current, so the headroom
   left above both saturation voltages falls from 220 to 70 mV. The margins (V_DS - V_DSAT, mV) were:

   ==========================  ======  ======  ======
   margin (mV)                 -40 C   27 C    85 C
   ==========================  ======  ======  ======
   input device, before        16      28      34
   cascode, before             203     116     40
   input device, after         53      70      79
   cascode, after              275     175     88
   ==========================  ======  ======  ======

Cascode gate alone
   With an ideal source in place of the 9 kOhm under the gate replica, the middle node was swept
   from 0.15 to 0.23 V. At 85 C the bandwidth read 281.5, 298.6, 302.6 and 296.8 MHz at 0.149, 0.175,
   0.201 and 0.226 V, and at 27 C 327.2, 340.0, 343.6 and 341.2 MHz at 0.150, 0.177, 0.204 and
   0.230 V. The gate network puts the middle node at 0.174 V at 27 C and 0.200 V at 85 C (336.8 and
   298.6 MHz), so it is within 4 and 7 MHz of the best split at both temperatures. A gate that follows
   V_GS only moves the same 70 mV between the two devices at 85 C, and was not built.

   The transconductance of the input device rises with temperature (27.4, 29.9 and 31.3 mS at -40,
   27 and 85 C), but the output conductance of the cascoded pair, g_ds,cas x g_ds,in / g_m,cas,
   rises from 0.17 to 0.26 and 0.41 mS as both devices near triode. Against the load's 0.19 to
   0.24 mS and the shunt's 0.17 mS it sets the TIA's gain, so the loop gain falls (33.0 to 31.0 dB)
   and the phase margin grows (67.1 to 71.6 deg). With an ideal 20 uA sink at the input, which lifts
   the output by about 100 mV through R_F, the bandwidth at 85 C read 312 to 315 MHz over the same
   sweep of the gate.

Input shunt
   A 24 kOhm rppd from the input to ground (``xrin``) draws V_GS / 24 kOhm through R_F, so the output
   rests 1.2 times above the input, and the cascode gate resistor is 11 kOhm (9 kOhm before) to share
   the added room. Both TIAs take the change, so the ambient loop and the post-amp's coupling see the
   same common-mode step on both sides. The midband loop gain falls by about 2 dB because of the
   shunt's divider with R_F, while at the crossover the 2 pF of the detector sets the input impedance.

   ==========================  ==============  ==============
   ``tia_block``, tt           27 C            85 C
                               before / after  before / after
   ==========================  ==============  ==============
   input rest (V)              0.476 / 0.470   0.449 / 0.442
   output rest (V)             0.476 / 0.571   0.452 / 0.540
   bandwidth (MHz)             336.8 / 340.9   298.6 / 311.9
   loop gain (dB)              33.0 / 30.7     31.0 / 29.2
   phase margin (deg)          67.1 / 67.3     71.6 / 71.0
   noise (nA rms)              103.5 / 105.4   104.7 / 108.6
   ==========================  ==============  ==============

   The TIA bandwidth now falls by 29 MHz from 27 to 85 C against 38 MHz. Transients of single echoes
   of the ``walk`` shape gave the change from 27 to 85 C (ps):

   ==================  ===============  ===============
   echo                stop1            width
                       before / after   before / after
   ==================  ===============  ===============
   8.27 uA             25.9 / 19.0      138.2 / 96.5
   34.2 uA             9.9 / 6.1        410.7 / 236.7
   ==================  ===============  ===============

   The overload width is also shorter. At 10 mA it reads 13.28 ns at 27 C and 13.34 ns at 85 C,
   against 14.61 and 14.59 ns.

   ========================================  ====================  ====================
   walk over temperature (ps)                before                after
   ========================================  ====================  ====================
   27 C residual walk, width table           7.9                   3.4
   27 C residual, combined                   4.6                   4.7
   85 C width mode, largest                  149.3 (16.8 uA)       117.6 (24.0 uA)
   85 C rise-time mode, largest              33.2 (3.4 mA)         38.3 (3.4 mA)
   85 C combined mode, largest               103.9 (8.27 uA)       74.9 (8.27 uA)
   85 C combined, 2 to 5.8 uA                64.7 to 87.8          47.3 to 64.2
   -40 C width mode, largest                 61.4 (1.7 mA)         -36.3 (69.5 uA)
   -40 C combined mode, largest              38.7 (11.8 uA)        38.8 (11.8 uA)
   ========================================  ====================  ====================

   The combined mode at 85 C is 29 ps closer to its 50 ps but still misses it from 2.85 to 8.27 uA,
   and the width mode misses its 100 ps from 16.8 to 34.2 uA. The rise-time mode lost 5 ps at 3.4 mA.
   At -40 C the width mode is now within 36.3 ps (29.4 to 35.9 ps from 0.6 to 10 mA against 34.2 to
   61.4 ps before), and the combined mode is unchanged.
   The TIA's gain at 85 C still falls with the output conductance of the l = 0.13 um pair, which the
   headroom alone does not restore (312 MHz against 341 MHz at 27 C), and the comparator's share at
   8.27 uA is not addressed here.

   The locked rows after the change (drawn core extracted), against runs of the circuit before it:

   =====================================  =============================  =============================
   row, tt/ss_cold/ss_hot/ff_cold/ff_hot  before                         after
   =====================================  =============================  =============================
   transimpedance (kOhm)                  65.08/74.83/68.72/62.70/60.04  64.49/74.02/67.91/62.20/59.81
   bandwidth (MHz)                        250.5/248.9/225.9/275.5/223.7  253.5/243.8/219.7/283.2/245.0
   TIA phase margin (deg)                 73.1/69.5/74.2/71.7/79.6       73.4/70.8/75.6/71.4/78.0
   noise (nA rms)                         106.0/90.0/104.7/103.4/114.1   108.3/90.1/104.7/106.4/121.7
   input peak at 10 mA (V)                1.088/1.231/1.151/1.040/0.956  1.087/1.231/1.151/1.040/0.956
   =====================================  =============================  =============================

   With the lower loop gain the channel bandwidth at the slow corners falls by 5 and 6 MHz, while
   ff_hot gains 21 MHz. Noise rises by 2.3 nA at tt and 7.6 nA at ff_hot, the shunt's own current
   noise at the input. At tt the power reads 9.60 mW (9.69 mW before), and ``echo`` gives 7 of 7
   windows at tt, ss_cold and ff_hot (shifts -0.4, -0.5 and -0.1 ps). The output's higher rest point
   moves the ambient loop's sensing pair closer to its tail: at ss_cold the tail's V_DS is 113 mV
   against a V_DSAT of 93 mV (208 mV before), with 31.3 nA against 31.9 nA. ``background`` was run
   at ss_cold alone, for the ambient loop's tail, and gives 4 of 4 windows and a 2.2 ps shift.
   ``light_step``, ``echo_pair``, ``startup``, ``offset``, ``weak_echo``, ``bump`` and ``model``
   were not run on this change, nor ``echo`` at ss_hot and ff_cold.

Input shunt not kept
   Runs of the shunt's circuit at the corners the echo environment binds gave ``pair_walk`` 51.7 ps
   at ss_cold (44.8 ps before it, limit 50 ps), 45.8 ps at ss_hot and 15.6 ps at ff_hot, with 10 of 10
   pairs at each; ``light_step`` at ss_cold 4 of 4 echoes and 3.0 ps, ``background`` at ss_cold 4 of
   4 windows and 2.2 ps, and the dark echo 2 us after the release 5.1 ps from its steady value at tt
   (``ready``). The pair's cause was not run apart; the shunt also shortens the overload width, which
   moves the 27 C table that the pairs are judged by. Because ``pair_walk`` was met before, the shunt
   was taken out again, and the channel keeps the TIA of the two sections above. A shunt that holds the
   cascode's headroom without shortening the overload, or a hold that keeps ss_cold's pairs inside
   the table, is where a next attempt would start.
