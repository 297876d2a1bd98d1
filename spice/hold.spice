.subckt hold stop2_b track hold arm vdd vss

* stop2 from its complement
* small, the only load on the comparator's complement output
xm1 high stop2_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* small, the only load on the comparator's complement output
xm2 high stop2_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* time-out
* long and narrow, a small current from stop2 charges the timer to the inverter trip in about 0.4 us
xm3 timer vss high vdd sg13_lv_pmos w=0.15u l=20u ng=1
* 0.2 pf timer capacitor
xctimer timer vss cap_cmim w=11.5u l=11.5u
* empties the timer as soon as stop2 falls
xm4 timer stop2_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* long, so the slow timer ramp draws little crossing current
xm5 fresh timer vss vss sg13_lv_nmos w=0.3u l=1u ng=1
* long, so the slow timer ramp draws little crossing current
xm6 fresh timer vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1

* track is low while stop2 is high, the time-out has not expired and the hold is armed
* nand input on stop2
xm7 track high mid vss sg13_lv_nmos w=2u l=0.13u ng=1
* nand input on the time-out
xm8 mid fresh foot vss sg13_lv_nmos w=2u l=0.13u ng=1
* nand input on the power-up guard, wide because it is on in operation and in the path that opens the hold
xm13 foot arm vss vss sg13_lv_nmos w=4u l=0.13u ng=1
* nand pull-up on stop2
xm9 track high vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* nand pull-up on the time-out
xm10 track fresh vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* nand pull-up on the power-up guard
xm14 track arm vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* hold, the complement of track
* drives the pmos gates of three hold pairs
xm11 hold track vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* drives the pmos gates of three hold pairs
xm12 hold track vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends hold
