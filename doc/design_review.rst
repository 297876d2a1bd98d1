Design review
=============

The plan was reviewed before circuit design by reviewers who had no part in it, working from the
specification and the plan alone. Each row gives the failing case they showed, its severity, the fix
taken into the plan, and the test or run that covers it now. "Not covered yet" means that no bench of
this project exercises the case today.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 24 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - With only the TIA outputs AC-coupled, the post-amplifier's own offset (15 to 27 mV sigma at the
       comparator input) adds to Vth_L = 56 mV. At +2 sigma stop1 sits high at rest; at -2 sigma a 2 uA
       echo is missed. A comparator-only offset bench cannot see it.
     - blocks the offset requirement
     - The post-amplifier output is AC-coupled into each comparator through cap_cmim, the comparator
       inputs are biased through rppd R_B from their own reference, and the threshold is formed there
       by a complementary current-steering DAC.
     - ``offset`` bench (30 samples, code 0 and nominal code); ``ac`` prints the DC thresholds at every
       corner
   * - DR2
     - A cascode TIA with a bare current-source load has an open-loop gain near 46 and 32 to 41 deg of
       loop phase margin at ff_cold. The second lobe of its step response after a large echo crosses
       Vth_L again and gives a second stop1 and stop3.
     - blocks ``width_table`` and ``function``
     - An rppd shunt at the TIA output sets the open-loop gain near 20, designed for 60 deg at every
       corner; the locked row is 55 deg.
     - ``ac`` phase margin at every corner; ``walk`` counts exactly one stop1 and one stop3; ``echo``
       windows
   * - DR3
     - The first clamp fault (gate tied to the TIA input) only turned the clamp off, which moved no
       figure, and no row held the input peak. Without the clamp the input reaches about 1.8 V.
     - blocks the fault check; the clamp went unjudged
     - Locked row ``input_clamp`` (peak at 10 mA at most 1.32 V at every corner) from a short ``clamp``
       bench; the planted fault ties the clamp gate to vdd.
     - ``clamp`` bench; fault ``clamp_gate_to_vdd`` judged on ``input_clamp``
   * - DR4
     - Start-up measured against the run's own final current passed a dead bias (leakage following the
       ramp) and a start-up branch that never turns off.
     - the start-up row proved nothing
     - Start-up is judged against the working-point current of an .op with a nodeset, and the run
       length is printed when it is never reached; row ``bias_startup_off`` bounds the start-up
       branch at 1% of the core current at the end of the run.
     - ``startup`` bench at every corner; fault ``startup_cut`` (see R1 below)
   * - DR5
     - A 1.0 mV comparator pair (30 um2) and 63 DAC switch drains on the post-amplifier output pull the
       channel to about 188 MHz at tt.
     - degrades bandwidth margin
     - Comparator pair budgeted at 2.0 mV (near 8 um2); DAC switches sit behind the coupling; stage 2's
       real load (about 220 fF) is in the budget with R_L2 near 1 kOhm.
     - ``ac`` bandwidth at every corner with the comparator and DAC extracted (see X3 below)
   * - DR6
     - Thresholds follow the beta multiplier's I x R over temperature (Vth_L about 45 to 73 mV). At ff_hot
       a 2 uA echo 1 us after a 10 mA echo loses a further 13 mV to baseline shift with a 160 kHz
       high-pass corner and can be missed.
     - degrades function margin at ff_hot
     - Both high-pass corners between 0.7 and 1 MHz; the threshold spread is stated; stage 2 carries no
       DAC current.
     - ``echo`` at every corner (2 uA after 10 mA); ``ac`` prints vth_low_mv at every corner
   * - DR7
     - About 185 whole-channel transients and a fault judged on the width rows need 35 to 40 minutes
       on 8 cores, and an echo deck stepped at 10 ps would exceed the 30 minute limit of one run.
     - misses the CI time aim
     - Faults sit on short benches (``clamp``, ``ac``); the echo step is bounded at 0.2 ns with PWL
       breakpoints; walk windows are at most 60 ns.
     - CI wall time, recorded in the README

A second reading of the plan against the specification added the case below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 24 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R2.1
     - The only codes simulated were 0, 28 and 50. A DAC with bits 2 and 3 swapped and bit 0 dead
       gives the same 56 mV and 400 mV at the nominal codes, so every figure holds, while code 24
       gives 40 mV for 48 mV. A unit current 30% low gives Vth_L = 39 mV, about 5 times the noise
       instead of 7, and the thresholds were only printed.
     - a wrong threshold passes every row
     - ``ac`` measures both DACs at the six one-bit codes and the nominal code at every corner. Each
       one-bit threshold must lie within 10% (at least half an LSB) of its weight times the LSB
       measured at the nominal code, and the nominal thresholds within 45 to 67 mV and 320 to
       480 mV (see R3 below). Row ``dac_codes`` asks all 14 to hold.
     - ``ac`` at every corner, row ``dac_codes``; fault ``dac_bits_swapped`` (the weights of bits 2
       and 3 swapped in the schematic and the layout alike, so LVS still matches) judged on it

The landed channel was read against its benches and run at the crossed corners. Each row gives the
case that failed or proved nothing, the fix, and the test or run that covers it now. Crossed corners
are the five sign-off corners with one setting changed: ss at -40 C with 1.26 V (``ss_cold_hv``), ff at
85 C with 1.14 V (``ff_hot_lv``), ss transistors with bcs passives and ff with wcs passives at both
temperatures (``ss_bcs_cold``, ``ss_bcs_hot``, ``ff_wcs_cold``, ``ff_wcs_hot``), and sf and fs at
1.14 V and both temperatures. ``make crossings`` runs each block's bench and the ``ac``, ``clamp`` and
``startup`` benches there, once, outside CI. Figures are from the schematic unless a row says extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 24 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The ``startup`` bench only ramped the supply, and the core starts by itself during the ramp at
       most corners, so ``bias_startup`` read 0 with a dead start-up branch. Held at zero current with
       the supply up, the core then showed the branch dead at 85 C: the start-up sense device drew
       more at zero gate voltage than the pull-up stack gave, and the core started from its own
       leakage in 0.4 to 2.1 us.
     - the start-up row proved nothing
     - The bench holds the core off by an initial condition with the supply up and times from the
       release; the sense device is a narrow long NMOS gated from the cascode bias, which is zero while
       the core is off. The branch starts the core in 8 to 18 ns at every corner and crossing.
     - ``startup`` at every corner; fault ``startup_cut`` (pull-down gate on vss). At 27 and 85 C the
       core still starts from the leakage of its wide device within 0.4 to 5.3 us, so the cut shows
       only at the three -40 C sign-off corners (30 us and 29 us), which fails the row.
   * - R2
     - Vth_L at code 28 followed the beta multiplier's ΔV_GS over R: 40.0 mV at ss_cold to 78.4 mV at
       ff_hot, 41.1 to 77.3 mV at the crossings. At ff_hot one of ten mismatch samples missed the
       2 uA echo altogether.
     - blocks the function at ff_hot over mismatch
     - The DAC reference is V_GS of a wide NMOS in weak inversion plus a PTAT drop, over an rppd of
       R_B's width, so the threshold follows only the ratio of two rppd resistors: 51.6 to 61.0 mV and
       364.7 to 430.2 mV over every corner and crossing.
     - rows ``threshold_low`` (45 to 67 mV) and ``threshold_high`` (320 to 480 mV) from ``ac`` at
       every corner; rows ``weak_echo`` (ten samples at tt, ss_cold, ff_hot) and
       ``weak_echo_low_supply`` (ten samples at ff_hot with 1.14 V)
   * - R3
     - ``dac_codes`` held the nominal LSB to a table of the circuit's own earlier results per corner,
       had no entry for a crossed corner, and so failed the ``ac`` post step there.
     - a crossed corner could not be judged
     - The nominal thresholds are judged against the fixed windows of R2; the one-bit codes against the
       LSB measured at the nominal code.
     - ``ac`` at every corner and crossing, row ``dac_codes``
   * - R4
     - The TIA loop copy in ``ac`` and the block benches ran from an ideal 20 uA, while the bias core
       gives 13 to 30 uA over the corners.
     - the phase-margin row was taken at a bias the channel never has
     - The loop copy has its own ``bias`` instance, dummy TIA and post-amp, as in the channel; the
       block benches take their currents from a ``bias`` instance.
     - ``ac`` phase margin at every corner; ``tia_block``, ``postamp_block``, ``comparator_block``
   * - R5
     - The start-up branch took 0.80% of the core at ff_cold and 0.996% with ff transistors and wcs
       passives at -40 C and 1.26 V, against the 1% row.
     - degrades the start-up row's margin
     - A 3 x 30 um pull-up stack: at most 0.331% at every corner and crossing.
     - ``startup`` at every corner, row ``bias_startup_off``; ``make crossings``
   * - R6
     - A 2 uA echo 1 us after the 10 mA echo tripped 125.7 ps earlier and was 251 ps wider (``echo``
       at tt): the two equal high-pass corners in cascade leave 6.2 mV of baseline shift toward the
       threshold.
     - eats residual walk budget
     - Printed as ``recovery_shift_ps``. After the front-end gain rework the shift grew to 225 ps at
       ss_hot, of which the width table left +50.8 ps. R_B of 25 kOhm moves the comparator coupling
       corner to about 3 MHz, so the post-amp's slow tail reaches the comparator as its derivative;
       the post-amp input corner stays under 1 MHz. This departs from the plan's 0.7 to 1 MHz for the
       comparator coupling, and stands in the open items.
     - ``echo`` at every corner, figures ``recovery_shift_ps`` and ``recovery_widening_ps``
   * - R7
     - Magic extracts each finger as a device: 727 devices in the DAC and 131 in the comparator made a
       30 ns channel transient 169 to 200 s against 24 s.
     - would put ``walk`` past its hour
     - Parallel fingers of the extraction are merged into one device with ``m`` before the channel
       simulates it (61 and 27 MOS devices); ``clamp`` takes 33 s at tt with both cells extracted.
     - ``make extracted`` in CI; tests of ``layout/merge_fingers.py``; CI wall time in the README
   * - X1
     - The post-amp input high-pass corner was 1018 kHz at ff_cold and 1001.5 kHz with ss transistors
       and bcs passives at 85 C, above the specification's 1 MHz.
     - misses a stated property
     - 99 kOhm common-mode resistors: 646 to 971 kHz over the sign-off corners, 954 kHz at the
       crossing.
     - ``postamp_block`` at every corner and crossing; open item ``highpass-corner`` for the plan's
       0.7 MHz lower bound
   * - X2
     - Transimpedance was 38.1 kOhm with ss transistors and bcs passives at -40 C (36.5 kOhm with the
       drawn core extracted), against the 40 kOhm row: slow transistors and low-resistance passives
       both lower the post-amp's gain, and the sign-off corners never pair them.
     - misses a row at a crossing
     - R_F of 5 kOhm with the gain moved into the post-amp: stage 1 at 0.6 mA into 1.1 kOhm, stage 2 at
       1.2 mA into 0.7 kOhm. 46.6 kOhm there, with R_B of R6.
     - ``ac`` at every corner, row ``transimpedance``; ``make crossings``
   * - X3
     - Bandwidth was 142.9 MHz with ff transistors and wcs passives at 85 C (133.8 MHz extracted), and
       154.6 MHz at ff_hot once the core was extracted: the drawn comparator inputs and DAC outputs
       load stage 2 with about 330 fF, and at that crossing the TIA cascode sits in triode.
     - misses a row at a crossing, and nearly at ff_hot
     - The stage 2 rework of X2 with a lower R_L2, a 6 kOhm TIA output shunt and a 9 kOhm cascode-gate
       resistor: 189.4 MHz there and 219 MHz at ff_hot, extracted core.
     - ``ac`` at every corner, row ``bandwidth``; ``make crossings``
   * - X4
     - With the core held off, the ``startup`` transient's operating point failed to converge at ss
       with 1.26 V and -40 C, so the row could not be measured there.
     - a check that cannot run
     - 1 TOhm from every node to ground in the ``startup`` deck.
     - ``startup`` at every corner; ``make crossings``
   * - X5
     - No failure at sf and fs. The comparator's out and outb paths differ by up to 764 ps at 5 mV
       overdrive with ss transistors and bcs passives at 85 C, where its systematic offset is 1.6 mV.
     - none: stop1 and stop3 come from one comparator, and each corner's table takes the skew
     - none
     - ``comparator_block`` at every crossing

After these fixes every row held at all ten crossings in one ``make crossings`` run (extracted
comparator and DAC, schematic TIA, post-amp and bias):

.. list-table::
   :header-rows: 1

   * - crossing
     - Zt (kOhm)
     - BW (MHz)
     - PM (deg)
     - Vth_L (mV)
     - Vth_U (mV)
     - clamp (V)
     - start (ns)
     - branch (%)

   * - ss_cold_hv
     - 72.9
     - 262.0
     - 68.1
     - 61.0
     - 430.2
     - 1.055
     - 11
     - 0.24
   * - ff_hot_lv
     - 48.9
     - 217.8
     - 79.6
     - 53.0
     - 371.3
     - 1.103
     - 13
     - 0.13
   * - ss_bcs_cold
     - 46.6
     - 287.4
     - 71.4
     - 61.0
     - 428.5
     - 1.059
     - 14
     - 0.15
   * - ss_bcs_hot
     - 47.1
     - 252.7
     - 76.2
     - 60.9
     - 427.4
     - 1.160
     - 18
     - 0.07
   * - ff_wcs_cold
     - 78.8
     - 243.1
     - 70.2
     - 51.6
     - 365.0
     - 0.994
     - 8
     - 0.33
   * - ff_wcs_hot
     - 70.9
     - 189.4
     - 78.9
     - 52.2
     - 364.7
     - 1.105
     - 11
     - 0.19
   * - sf_cold
     - 57.4
     - 261.4
     - 71.0
     - 58.6
     - 412.8
     - 1.048
     - 12
     - 0.23
   * - sf_hot
     - 56.5
     - 234.1
     - 75.8
     - 58.4
     - 411.7
     - 1.150
     - 15
     - 0.10
   * - fs_cold
     - 58.5
     - 252.3
     - 71.7
     - 52.4
     - 369.1
     - 0.995
     - 10
     - 0.18
   * - fs_hot
     - 55.8
     - 216.5
     - 77.4
     - 52.1
     - 366.2
     - 1.101
     - 14
     - 0.10

The channel with its core drawn and its model was read against its benches and run at tt with the core
extracted in the cases below; the second-phase plan was then worked through by hand and with small
numerical models. The rows give the case that failed or proved nothing, the fix, and the test or run that
covers it now. P2, P3 and P5 concern the offset trim, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 24 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R8
     - A 2 uA echo 50 ns after the start of a 10 mA echo was missed; at 100 ns it came 739 ps late and
       1.75 ns wide, under the table's first width; at 200 ns +77 ps and at 400 ns +33 ps remained
       after the table. The low comparator input sat at -494 mV 25 ns after the 10 mA echo. The
       ``echo`` bench spaces its echoes 1 us apart and never saw it.
     - blocks ranging behind a strong return
     - A baseline hold: while the high comparator reports an overload, the couplings of both
       threshold networks and of the post-amp input stop taking charge (see the design notes).
     - ``echo_pair`` at every corner, rows ``pair_detect`` and ``pair_walk``
   * - R9
     - The dummy's 2 pF and both TIAs returned to vss while the photodiode returned to the board: a
       1 mV echo-shaped bump between them injected 1.3 uA and fired stop1 and stop3.
     - blocks use beside other channels
     - Pin ``ret``: the dummy's capacitor returns there, as the detector does, so a bump reaches both
       TIAs alike and the post-amp rejects it.
     - ``bump`` at every corner, rows ``ground_bump`` and ``ground_bump_mismatch``; ``bump_pair`` at
       every corner, row ``ground_bump_pair``, where fault ``dummy_to_vss`` is judged
   * - R10
     - ``weak_echo_low_supply`` ran at ff_hot with 1.14 V as the worst input-referred threshold, but
       Vth_L over the transimpedance is largest with ss transistors and bcs passives at 1.14 V (1.31 uA
       cold, 1.29 uA hot, against 1.06 uA).
     - a gap in verification
     - The weak echo over ten mismatch samples at both crossings, from a locked file of crossed
       corners; the reason of ``weak_echo_low_supply`` now says what that corner gives.
     - ``signoff/crossings.toml``, row ``weak_echo_crossing``
   * - P1
     - The dummy is a cap_cmim, 1.80 pF at bcs and 2.20 pF at wcs, while a detector stays put; 0.2 pF
       of difference under a 10 mV bump injects as much as no dummy did under 1 mV, so a 10 mV row
       with a fixed 2 pF photodiode would fail at four corners.
     - blocks the bump row as first written
     - The bump rows take the photodiode at the dummy's own capacitance at the corner for 10 mV, and
       10% above and below it for 4 mV. An array must bring each channel's ``ret`` and vss out apart or
       match its dummy to its detector.
     - ``bump`` at every corner, both cases
   * - P2
     - The search with its real vote count on transistors would take a 17 to 33 us calibration, 750 to
       1,400 s of CPU a corner in each bench that calibrates.
     - costs CI
     - A ``votes`` input; transistor benches calibrate with one vote, the product's count is judged
       around the model.
     - not built yet (offset trim)
   * - P3
     - At code 0 the search sees the comparator's offset alone; at the nominal code the threshold also
       carries the DAC reference's and mirrors' mismatch, 0.49 mV sigma at code 28, growing with the code.
     - degrades a margin
     - Reference devices and mirrors four times larger; the trimmed rows are taken at the nominal code.
     - not built yet (offset trim)
   * - P4
     - The threshold coupling holds 130 to 270 mV after a 10 mA echo, and 56 to 118 mV at 50 ns against
       the 24 mV a 2 uA echo can spare at the worst crossing. A smaller swing gains at most a factor 1.9,
       and no time constant between 12 and 190 ns helps.
     - blocks the recovery row as first planned
     - The baseline hold of R8, which keeps the charge off the couplings rather than restoring it.
     - ``echo_pair`` at every corner
   * - P5
     - During a calibration both codes are 0; a 10 mA return on every 2 us shot moves the trip found by
       0.55 to 2.2 mV, because each vote records only the sign.
     - degrades a margin
     - The calibration runs with the laser idle.
     - not built yet (offset trim)

The channel with its baseline hold, ambient light loop and detector return was read against its
netlists, benches and measurement scripts, run from a clean clone, and tried in cases outside its
benches (repeated strong returns at a high pulse rate, supply ripple, background light up to 200 uA, weak
echoes at short gaps after an overload, a light step). The first three held; the rows below are the
cases that failed or that no bench exercised.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 24 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R11
     - The ambient loop's integrator slewed at about 1 mV/us from a dark rest 0.5 V below the sink's
       working point. 100 uA of background switched on saturated the TIA, 2 uA echoes 1, 19 and 199 us
       later gave no stop, and the loop took about 480 us (tt). Light switched off, power-up under light
       and ``alc`` switched back on take the same path. The ``background`` bench starts with the light
       present from the operating point and never saw it.
     - blocks ranging under changing light
     - A boost that a persistent error alone starts (two current-ratio detectors, about a microsecond
       of persistence against at most 15 ns of a clipped echo), and a dark current of a few microamps
       that the sink takes back, so the integrator rests at the sink's working point.
     - ``light_step`` at every corner, rows ``light_step_detect`` and ``light_step_shift``
   * - R12
     - ``pair_walk`` took the weak echo's width shift at the slope of the first two table amplitudes even
       below the table. The pairs 100 ns after a 10 mA and a 1 mA echo came 115 and 110 ps late and
       0.21 ns narrower than the 2 uA entry (tt), and the extrapolation printed -7.3 ps.
     - blocks ranging behind a strong return
     - The pairs are judged under the table's rule (a width below the first entry takes that entry).
       The hold now opens from the post-amp outputs, through current-ratio comparisons, 0.35 to 0.65 ns
       ahead of stop2, the post-amp's hold gates are PMOS only and its couplings 4 pF with 49.5 kOhm.
     - ``echo_pair`` at every corner, rows ``pair_detect`` and ``pair_walk``; known-answer test of a pair
       0.2 ns narrower and 115 ps late
   * - R13
     - At power-up the high comparator trips before the thresholds build, the hold opens the threshold
       networks, and only the hold's 0.4 us time-out ended that state. Every bench but ``startup``
       starts from the operating point, and ``startup`` watched bias currents alone.
     - a gap in verification
     - The bias block's output ``arm`` keeps the hold off until the thresholds have built. ``ready``
       records the stops and the hold and ranges a 2 uA echo 2 us after the release, in the dark and
       under 100 uA.
     - ``startup`` at every corner, row ``hold_armed``, fault ``guard_inverted``; ``ready`` at every
       corner, row ``channel_ready``. Both release the bias core with the supply up; a supply ramp from
       zero is not covered yet.
   * - R14
     - The shift row bound at tt alone (4.6 ps). At ff_hot the loop's built-in offset and the leakage
       of the device that held the sink's gate left about 25 mV at the TIA output, and a 2 uA echo moved
       52 ps with 20 uA, 72 ps with 100 uA and 134 ps with 200 uA of background.
     - degrades the walk budget at fast, hot silicon
     - An equal sensing pair with the dark current in place of the built-in offset, a smaller sink
       with a series enable in place of the gate clamp, and the row at every corner. The noise with
       background now carries the background's own shot noise.
     - ``background`` at every corner, row ``background_shift``; ``make crossings`` for the crossed
       corners
   * - R15
     - The datasheet and its plots came from a clean-clone run that failed (the bump rows read "not
       measured" and the verdict SIGNOFF FAIL).
     - misleads a reader
     - The datasheet is generated from a clean-clone run that passed.
     - the datasheet's first line names its run
