.subckt hold stop2_b outp outn track hold arm vdd vss

* stop2 from its complement
* small, the only load on the comparator's complement output
xm1 high stop2_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* small, the only load on the comparator's complement output
xm2 high stop2_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* overload seen across the post-amp outputs, 0.3 to 0.6 ns ahead of stop2
* each side's current is mirrored against the other's, so the trip is a ratio of currents and holds
* at any output common mode; clip drives track, clip_b drives hold. at a ratio of two, a lone 2 uA
* echo opened the hold at ss_cold and took track halfway down at ss_hot, so both sides use three
* outp side, 3 um for a fast clip edge, moderate inversion at the output common mode
xm13 sense outp vss vss sg13_lv_nmos w=3u l=0.3u ng=2
* mirror diode, three times the mirror output
xm14 sense sense vdd vdd sg13_lv_pmos w=24u l=0.3u ng=12
* mirror output, clip rises once outp carries three times the outn current
xm15 clip sense vdd vdd sg13_lv_pmos w=8u l=0.3u ng=4
* outn side, equal to the outp side so both outputs carry the same load
xm16 clip outn vss vss sg13_lv_nmos w=3u l=0.3u ng=2

* the same comparison, falling, for the hold side
* outn side, as xm13
xm19 sense_b outn vss vss sg13_lv_nmos w=3u l=0.3u ng=2
* mirror diode, a third of the mirror output
xm20 sense_b sense_b vdd vdd sg13_lv_pmos w=8u l=0.3u ng=4
* mirror output, three times
xm21 clip_b sense_b vdd vdd sg13_lv_pmos w=24u l=0.3u ng=12
* outp side, pulls clip_b down once outp carries three times the outn current
xm22 clip_b outp vss vss sg13_lv_nmos w=3u l=0.3u ng=2

* overload from either trigger
* the time-out runs from both: an overload that the post-amp outputs alone report (the light going
* off while the ambient loop slews back) otherwise held the couplings open with no time-out.
* taken from clip_b, whose load is already large, to keep load off clip, which opens the couplings
* minimum nand
xm33 over stop2_b nand_mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* minimum nand
xm34 nand_mid clip_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* minimum nand
xm35 over stop2_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* minimum nand
xm36 over clip_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* minimum inverter
xm37 over_b over vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* minimum inverter
xm38 over_b over vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* time-out
* long and narrow, a small current from the overload charges the timer to the inverter trip in about 0.4 us
xm3 timer vss over vdd sg13_lv_pmos w=0.15u l=20u ng=1
* 0.2 pf timer capacitor
xctimer timer vss cap_cmim w=11.5u l=11.5u
* empties the timer over some 0.1 us once the overload ends, long and narrow so that a detector
* chattering at its trip while the ambient loop slews back does not restart the time-out
xm4 timer over_b vss vss sg13_lv_nmos w=0.15u l=20u ng=1
* long, so the slow timer ramp draws little crossing current
xm5 fresh timer vss vss sg13_lv_nmos w=0.3u l=1u ng=1
* long, so the slow timer ramp draws little crossing current
xm6 fresh timer vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1

* track is low while stop2 or the overload is high, the time-out has not expired and the hold is armed
* pull-down on stop2
xm7 track high mid vss sg13_lv_nmos w=2u l=0.13u ng=1
* pull-down on the overload, beside stop2, small, so clip sees a light load
xm17 track clip mid vss sg13_lv_nmos w=2u l=0.13u ng=1
* pull-down on the time-out, in series with both, wide so track falls fast
xm8 mid fresh foot vss sg13_lv_nmos w=6u l=0.13u ng=2
* pull-down on the power-up guard, in series, wide because it is in the path that opens the hold
xm29 foot arm vss vss sg13_lv_nmos w=8u l=0.13u ng=2
* pull-up on stop2, in series with the overload's, so twice the width
xm9 track high up vdd sg13_lv_pmos w=4u l=0.13u ng=1
* pull-up on the overload, small, so clip sees a light load
xm18 up clip vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* pull-up on the time-out
xm10 track fresh vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* pull-up on the power-up guard
xm30 track arm vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* hold is high while stop2 or the overload is high, the time-out has not expired and the hold is armed
* expired is high once the time-out has run or while the hold is not armed
* nand input on the time-out
xm23 expired fresh armed vss sg13_lv_nmos w=1u l=0.13u ng=1
* nand input on the power-up guard
xm31 armed arm vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* nand pull-up on the time-out
xm24 expired fresh vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* nand pull-up on the power-up guard
xm32 expired arm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* pull-down on stop2's complement, small, the comparator output's load
xm11 hold stop2_b low vss sg13_lv_nmos w=2u l=0.13u ng=1
* pull-down on the overload's complement, in series with stop2's
xm25 low clip_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* pull-down on the time-out, beside both
xm26 hold expired vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* pull-up on stop2's complement, small, the comparator output's load
xm12 hold stop2_b pup vdd sg13_lv_pmos w=2u l=0.13u ng=1
* pull-up on the overload's complement, beside stop2's
xm27 hold clip_b pup vdd sg13_lv_pmos w=4u l=0.13u ng=1
* pull-up on the time-out, in series with both
xm28 pup expired vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
.ends hold
