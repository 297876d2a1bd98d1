.subckt alc sense ref sink alc ibias vdd vss

* enable
* minimum inverter, static input
xmpinv alc_b alc vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* minimum inverter, static input
xmninv alc_b alc vss vss sg13_lv_nmos w=0.5u l=0.13u

* tails
* diode for the 0.7 ua from the bias block
xmdiode ibias ibias vdd vdd sg13_lv_pmos w=2u l=1u
* cuts both tails while alc is low, a few mv at the boosted 1.5 ua
xmswitch tailsw alc_b vdd vdd sg13_lv_pmos w=2u l=0.13u
* a tenth of the diode, 90 na at tt
xmtail tail ibias tailsw vdd sg13_lv_pmos w=0.5u l=2.5u

* sensing pair
* equal sides, so the boosted and the slow loop settle at the same balance; a built-in offset of five
* units against four moved by 5 to 13 mv between the slow and the boosted tail current;
* well at vdd, because a well on the tail follows a clipped echo down and gives its charge to the integrator
xmsense d1 sense tail vdd sg13_lv_pmos w=2u l=2u m=4
* as the sensing side
xmref d2 ref tail vdd sg13_lv_pmos w=2u l=2u m=4

* dark current
* 5.6 ua into the tia input, which the sink takes back, so in the dark the gate rests where the sink
* conducts and not at the rail; its shot noise and the sink's add a few percent to the channel's
xmfeed sink ibias tailsw vdd sg13_lv_pmos w=2u l=1u m=8

* mirrors to the integrator
* twenty units against one in each copy, so the tail's charge after an overload reaches the integrator
* divided by 20; every nmos of these mirrors is the same narrow, long unit, which keeps its vgs above
* 4 ut at ff hot, where 0.5/4 um units sat at 46 mv and gave 1.5 to 3 times their ratio
xmd1 d1 d1 vss vss sg13_lv_nmos w=0.15u l=20u m=20
* twenty units, as its pair
xmd2 d2 d2 vss vss sg13_lv_nmos w=0.15u l=20u m=20
* a twentieth of the sensing side's current
xmc1 up d1 vss vss sg13_lv_nmos w=0.15u l=20u
* diode of the pmos copy, narrow and long as the nmos
xmup up up vdd vdd sg13_lv_pmos w=0.5u l=20u
* sources the sensing side's current into the gate
xmsource gate up vdd vdd sg13_lv_pmos w=0.5u l=20u
* sinks a twentieth of the reference side's current from the gate, which sets the integrator slew
xmsink gate d2 vss vss sg13_lv_nmos w=0.15u l=20u

* overload detectors
* lit falls when the sensing side carries three times the reference side's current and held for the
* reverse; each node discharges at a fifth of the tail through its own few tens of ff, so an error must
* last about a microsecond to boost the loop, while a clipped echo moves the node by some 20 mv
* a fifth of the sensing side's current
xmlitn lit d1 vss vss sg13_lv_nmos w=0.15u l=20u m=4
* a fifth of the reference side's current, into its pmos diode
xmcopy2 p2 d2 vss vss sg13_lv_nmos w=0.15u l=20u m=4
* diode of the reference side's copy
xmp2 p2 p2 vdd vdd sg13_lv_pmos w=1u l=4u
* three times the copy, the ratio that trips lit
xmlitp lit p2 vdd vdd sg13_lv_pmos w=1u l=4u m=3
* a fifth of the reference side's current
xmheldn held d2 vss vss sg13_lv_nmos w=0.15u l=20u m=4
* a fifth of the sensing side's current, into its pmos diode
xmcopy1 p1 d1 vss vss sg13_lv_nmos w=0.15u l=20u m=4
* diode of the sensing side's copy
xmp1 p1 p1 vdd vdd sg13_lv_pmos w=1u l=4u
* three times the copy, the ratio that trips held
xmheldp held p1 vdd vdd sg13_lv_pmos w=1u l=4u m=3
* while boosted, six more units hold the detector down until the pair is within 20% of balance, so the
* boosted loop settles near the slow loop's working point before it hands over; at 9% the boost's own
* mirror error, with the gate low in the dark, kept it on
xmlitn2 lit d1 lithold vss sg13_lv_nmos w=0.15u l=20u m=6
* adds the units only while boosted
xmlitsw lithold fast vss vss sg13_lv_nmos w=0.5u l=0.13u
* as for lit
xmheldn2 held d2 heldhold vss sg13_lv_nmos w=0.15u l=20u m=6
* as for lit
xmheldsw heldhold fast vss vss sg13_lv_nmos w=0.5u l=0.13u
* about 25 ff, so the boost starts over some tens of nanoseconds; without it the run at ff_cold stopped
* with timestep too small where the boost began
xclit lit vss cap_cmim w=4u l=4u
* as for lit
xcheld held vss cap_cmim w=4u l=4u
* a few na that hold each detector high when the pair carries almost nothing; without them the
* operating point in the cold dark did not converge
xmlitkeep lit ibias vdd vdd sg13_lv_pmos w=0.15u l=20u
* as for lit
xmheldkeep held ibias vdd vdd sg13_lv_pmos w=0.15u l=20u

* boost enable, high while either detector is low
* minimum nand
xmnandp1 fast lit vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* minimum nand
xmnandp2 fast held vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* minimum nand
xmnandn1 fast lit nand vss sg13_lv_nmos w=0.5u l=0.13u
* minimum nand
xmnandn2 nand held vss vss sg13_lv_nmos w=0.5u l=0.13u
* minimum inverter
xmfastp fast_b fast vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* minimum inverter
xmfastn fast_b fast vss vss sg13_lv_nmos w=0.5u l=0.13u

* boost, only while an overload persists
* the boost raises the sensing pair's own tail, so the boosted loop aims at the slow loop's balance
* enables the boost tail
xmfastsw tailfsw fast_b tailsw vdd sg13_lv_pmos w=2u l=0.13u
* twice the diode, 1.4 ua more into the pair's tail
xmtailf tail ibias tailfsw vdd sg13_lv_pmos w=2u l=1u m=2
* wide diode beside the narrow units, carries the boosted current at a low vgs for the pair's headroom;
* the boost's mirrors are 4 um long, as 2 um ones moved its balance by their drain voltages
xmd1w d1 d1 d1ws vss sg13_lv_nmos w=8u l=4u
* connects the wide diode only while boosted
xmd1wsw d1ws fast vss vss sg13_lv_nmos w=2u l=0.13u
* as for the sensing side
xmd2w d2 d2 d2ws vss sg13_lv_nmos w=8u l=4u
* as for the sensing side
xmd2wsw d2ws fast vss vss sg13_lv_nmos w=2u l=0.13u
* copy of the wide diode, into its pmos diode
xmcf1 fu d1 fus vss sg13_lv_nmos w=8u l=4u
* off while idle, when the narrow units alone set d1
xmcf1sw fus fast vss vss sg13_lv_nmos w=2u l=0.13u
* diode of the pmos copy
xmfu fu fu vdd vdd sg13_lv_pmos w=8u l=4u
* the wide diode's current into the gate, 140 mv/us at full imbalance
xmsourcef sourcef fu vdd vdd sg13_lv_pmos w=8u l=4u
* cuts the copy off the gate while idle
xmsourcesw gate fast_b sourcef vdd sg13_lv_pmos w=0.5u l=0.5u
* holds the switch's far side at vss while idle, so the switch sees a negative vgs; weak, because it
* draws on the gate while the switch opens
xmsourceoff sourcef fast_b vss vss sg13_lv_nmos w=0.15u l=20u
* the wide diode's current from the gate
xmsinkf sinkf d2 sinkfs vss sg13_lv_nmos w=8u l=4u
* off while idle
xmsinkfsw sinkfs fast vss vss sg13_lv_nmos w=2u l=0.13u
* cuts the copy off the gate while idle
xmsinksw gate fast sinkf vss sg13_lv_nmos w=0.5u l=0.5u
* holds the switch's far side at vdd while idle, as for the source; at vgs 0 an nmos switch leaked
* 4 to 7 na at ff hot
xmsinkoff sinkf fast vdd vdd sg13_lv_pmos w=0.15u l=10u

* integrator
* 10 pf, crossover of some khz and under 30 na of sink step for a 10 ma echo
xcint gate vss cap_cmim w=82u l=82u

* sink
* 200 ua near 0.86 v of gate at ss hot; an 8/2 um sink's gate leaked 1.7 na into the integrator
* at 200 ua and ff hot, a quarter of the area leaks a quarter
xmsinkout sink gate sinks vss sg13_lv_nmos w=4u l=1u
* cuts the sink while alc is low, 12 mv at 200 ua; a device that held the gate low leaked 1.5 na
* into the integrator at ff hot
xmsinken sinks alc vss vss sg13_lv_nmos w=10u l=0.13u
.ends alc
