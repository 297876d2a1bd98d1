.subckt alc sense ref sink alc ibias vdd vss

* enable
* minimum inverter, static input
xmpinv alc_b alc vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* minimum inverter, static input
xmninv alc_b alc vss vss sg13_lv_nmos w=0.5u l=0.13u

* tail
* diode for the 1 ua from the bias block
xmdiode ibias ibias vdd vdd sg13_lv_pmos w=2u l=1u
* cuts the tail while alc is low
xmswitch tailsw alc_b vdd vdd sg13_lv_pmos w=1u l=0.13u
* one hundredth of the diode, about 10 na, sets the integrator slew
xmtail tail ibias tailsw vdd sg13_lv_pmos w=0.5u l=25u

* sensing pair, wells on the tail
* three units against four, so the sink engages only 10 mv below the dummy
xmsense d1 sense tail tail sg13_lv_pmos w=2u l=2u m=3
* four units, the wide side of the built-in offset
xmref d2 ref tail tail sg13_lv_pmos w=2u l=2u m=4

* mirrors to the integrator
* narrow and long, so a few na still need 0.2 v of vgs and the copies see their diodes' vds
xmd1 d1 d1 vss vss sg13_lv_nmos w=0.5u l=20u
* narrow and long, as its pair
xmd2 d2 d2 vss vss sg13_lv_nmos w=0.5u l=20u
* copies the sensing side's current
xmc1 up d1 vss vss sg13_lv_nmos w=0.5u l=20u
* diode of the pmos copy, narrow and long as the nmos
xmup up up vdd vdd sg13_lv_pmos w=0.5u l=20u
* sources the sensing side's current into the gate
xmsource gate up vdd vdd sg13_lv_pmos w=0.5u l=20u
* sinks the reference side's current from the gate
xmsink gate d2 vss vss sg13_lv_nmos w=0.5u l=20u

* integrator
* 10 pf, crossover near 10 khz and under 15 na of sink step for a 10 mA echo
xcint gate vss cap_cmim w=82u l=82u
* narrow and long, its leakage at ff hot stays well under the few na of the pair
xmclear gate alc_b vss vss sg13_lv_nmos w=0.15u l=10u

* sink
* 200 ua at 0.9 v of gate at ss hot, 2 um channel for low gm and drain capacitance
xmsinkout sink gate vss vss sg13_lv_nmos w=8u l=2u
.ends alc
