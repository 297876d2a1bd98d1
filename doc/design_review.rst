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
     - ``startup`` bench at every corner; no planted start-up fault yet
   * - DR5
     - A 1.0 mV comparator pair (30 um2) and 63 DAC switch drains on the post-amplifier output pull the
       channel to about 188 MHz at tt.
     - degrades bandwidth margin
     - Comparator pair budgeted at 2.0 mV (near 8 um2); DAC switches sit behind the coupling; stage 2's
       real load (about 220 fF) is in the budget with R_L2 near 1 kOhm.
     - ``ac`` bandwidth at every corner, on the schematic; the extracted core is not built yet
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
       measured at the nominal code, and that LSB within 15% of the expected LSB of the corner
       (2 mV and 8 mV at tt). Row ``dac_codes`` asks all 14 to hold.
     - ``ac`` at every corner, row ``dac_codes``; fault ``dac_bits_swapped`` (bits 2 and 3 swapped,
       bit 0 tied off) judged on it
