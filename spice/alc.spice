.subckt alc sense ref sink alc ibias vdd vss

* enable
* minimum inverter, static input
xmpinv alc_b alc vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* minimum inverter, static input
xmninv alc_b alc vss vss sg13_lv_nmos w=0.5u l=0.13u

* tail
* diode for the 0.7 ua from the bias block
xmdiode ibias ibias vdd vdd sg13_lv_pmos w=2u l=1u
* cuts the tail while alc is low
xmswitch tailsw alc_b vdd vdd sg13_lv_pmos w=1u l=0.13u
* a tenth of the diode, 90 na at tt
xmtail tail ibias tailsw vdd sg13_lv_pmos w=0.5u l=2.5u

* sensing pair
* three units against five, so the sink engages only 10 to 15 mv below the dummy, about 2 ua of background;
* well at vdd, because a well on the tail follows a clipped echo down and gives its charge to the integrator
xmsense d1 sense tail vdd sg13_lv_pmos w=2u l=2u m=3
* five units, the wide side of the built-in offset
xmref d2 ref tail vdd sg13_lv_pmos w=2u l=2u m=5

* mirrors to the integrator
* twenty times the copies, so the tail's charge after an overload reaches the integrator divided by 20
xmd1 d1 d1 vss vss sg13_lv_nmos w=2u l=4u
* twenty times the copies, as its pair
xmd2 d2 d2 vss vss sg13_lv_nmos w=2u l=4u
* a twentieth of the sensing side's current, narrow and long so a few na still need 0.2 v of vgs
xmc1 up d1 vss vss sg13_lv_nmos w=0.5u l=20u
* diode of the pmos copy, narrow and long as the nmos
xmup up up vdd vdd sg13_lv_pmos w=0.5u l=20u
* sources the sensing side's current into the gate
xmsource gate up vdd vdd sg13_lv_pmos w=0.5u l=20u
* sinks a twentieth of the reference side's current from the gate, which sets the integrator slew
xmsink gate d2 vss vss sg13_lv_nmos w=0.5u l=20u

* integrator
* 10 pf, crossover of some khz and under 30 na of sink step for a 10 ma echo
xcint gate vss cap_cmim w=82u l=82u
* narrow and long, its leakage at ff hot stays well under the few na of the pair
xmclear gate alc_b vss vss sg13_lv_nmos w=0.15u l=10u

* sink
* 200 ua at 0.86 v of gate at ss hot, 2 um channel for low gm and drain capacitance
xmsinkout sink gate vss vss sg13_lv_nmos w=8u l=2u
.ends alc
