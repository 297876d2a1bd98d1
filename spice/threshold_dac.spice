.subckt threshold_dac inp inn outp outn rbp rbn b5 b4 b3 b2 b1 b0 iref track hold vdd vss

* coupling
* 1.73 pF, top plate on the comparator side
xcp outp inp cap_cmim w=34u l=34u
* 1.73 pF, top plate on the comparator side
xcn outn inn cap_cmim w=34u l=34u

* input bias resistors
* r_b, 25 kohm as four interdigitated segments a side, a 3 mhz corner with the coupling, so the
* post-amp's slow tail after an overload reaches the comparator as its derivative
xrp1 basep rbp1 vss rppd w=0.5u l=12.105u b=0
* r_b segment
xrp2 rbp1 rbp2 vss rppd w=0.5u l=12.105u b=0
* r_b segment
xrp3 rbp2 rbp3 vss rppd w=0.5u l=12.105u b=0
* r_b segment
xrp4 rbp3 rbp vss rppd w=0.5u l=12.105u b=0
* r_b segment
xrn1 basen rbn1 vss rppd w=0.5u l=12.105u b=0
* r_b segment
xrn2 rbn1 rbn2 vss rppd w=0.5u l=12.105u b=0
* r_b segment
xrn3 rbn2 rbn3 vss rppd w=0.5u l=12.105u b=0
* r_b segment
xrn4 rbn3 rbn vss rppd w=0.5u l=12.105u b=0

* baseline hold
* opened while an overload lasts, so the coupling takes no charge; the dac current never flows through it
xholdn_p basep track outp vss sg13_lv_nmos w=1u l=0.13u ng=1
* pmos half of the gate, twice the nmos for equal charge and conductance
xholdp_p basep hold outp vdd sg13_lv_pmos w=2u l=0.13u ng=4
* as the p side, so the charge injected is common mode
xholdn_n basen track outn vss sg13_lv_nmos w=1u l=0.13u ng=1
* pmos half of the gate, as the p side
xholdp_n basen hold outn vdd sg13_lv_pmos w=2u l=0.13u ng=4

* reference
* 25 units in parallel, 40 nA a unit for the 25 kohm r_b
xm1 gn gn vss vss sg13_lv_nmos w=25u l=8u ng=25
* 25 unit cascodes, sets the cascode gate
xm16 iref iref gn vss sg13_lv_nmos w=25u l=1u ng=25
* 20 units, current for the pmos reference
xm2 gpc gn vss vss sg13_lv_nmos w=20u l=8u ng=20
* 20 unit cascodes
xm17 gp iref gpc vss sg13_lv_nmos w=20u l=1u ng=20
* 20 pmos units in parallel
xm3 gp gp vdd vdd sg13_lv_pmos w=40u l=4u ng=20

* code complements
* static, minimum size
xm4 b5n b5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* static, minimum size
xm5 b5n b5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* static, minimum size
xm6 b4n b4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* static, minimum size
xm7 b4n b4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* static, minimum size
xm8 b3n b3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* static, minimum size
xm9 b3n b3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* static, minimum size
xm10 b2n b2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* static, minimum size
xm11 b2n b2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* static, minimum size
xm12 b1n b1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* static, minimum size
xm13 b1n b1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* static, minimum size
xm14 b0n b0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* static, minimum size
xm15 b0n b0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* sink array, 1 um by 8 um units, bit k as 2^k fingers
* 32 units, 8 um2 for 4 % unit match at 10 nA
xsink5 sink5 gn vss vss sg13_lv_nmos w=32u l=8u ng=32
* 32 cascodes, holds the units' drains at the reference diode voltage
xcascode5 sink5_tap iref sink5 vss sg13_lv_nmos w=32u l=1u ng=32
* 32 switch fingers, minimum useful size
xswitch_n5 basep b5 sink5_tap vss sg13_lv_nmos w=9.6u l=0.13u ng=32
* 32 switch fingers, minimum useful size
xdump_n5 rbp b5n sink5_tap vss sg13_lv_nmos w=9.6u l=0.13u ng=32
* 16 units, 8 um2 for 4 % unit match at 10 nA
xsink4 sink4 gn vss vss sg13_lv_nmos w=16u l=8u ng=16
* 16 cascodes, holds the units' drains at the reference diode voltage
xcascode4 sink4_tap iref sink4 vss sg13_lv_nmos w=16u l=1u ng=16
* 16 switch fingers, minimum useful size
xswitch_n4 basep b4 sink4_tap vss sg13_lv_nmos w=4.8u l=0.13u ng=16
* 16 switch fingers, minimum useful size
xdump_n4 rbp b4n sink4_tap vss sg13_lv_nmos w=4.8u l=0.13u ng=16
* 8 units, 8 um2 for 4 % unit match at 10 nA
xsink3 sink3 gn vss vss sg13_lv_nmos w=8u l=8u ng=8
* 8 cascodes, holds the units' drains at the reference diode voltage
xcascode3 sink3_tap iref sink3 vss sg13_lv_nmos w=8u l=1u ng=8
* 8 switch fingers, minimum useful size
xswitch_n3 basep b3 sink3_tap vss sg13_lv_nmos w=2.4u l=0.13u ng=8
* 8 switch fingers, minimum useful size
xdump_n3 rbp b3n sink3_tap vss sg13_lv_nmos w=2.4u l=0.13u ng=8
* 4 units, 8 um2 for 4 % unit match at 10 nA
xsink2 sink2 gn vss vss sg13_lv_nmos w=4u l=8u ng=4
* 4 cascodes, holds the units' drains at the reference diode voltage
xcascode2 sink2_tap iref sink2 vss sg13_lv_nmos w=4u l=1u ng=4
* 4 switch fingers, minimum useful size
xswitch_n2 basep b2 sink2_tap vss sg13_lv_nmos w=1.2u l=0.13u ng=4
* 4 switch fingers, minimum useful size
xdump_n2 rbp b2n sink2_tap vss sg13_lv_nmos w=1.2u l=0.13u ng=4
* 2 units, 8 um2 for 4 % unit match at 10 nA
xsink1 sink1 gn vss vss sg13_lv_nmos w=2u l=8u ng=2
* 2 cascodes, holds the units' drains at the reference diode voltage
xcascode1 sink1_tap iref sink1 vss sg13_lv_nmos w=2u l=1u ng=2
* 2 switch fingers, minimum useful size
xswitch_n1 basep b1 sink1_tap vss sg13_lv_nmos w=0.6u l=0.13u ng=2
* 2 switch fingers, minimum useful size
xdump_n1 rbp b1n sink1_tap vss sg13_lv_nmos w=0.6u l=0.13u ng=2
* one unit, 8 um2 for 4 % unit match at 10 nA
xsink0 sink0 gn vss vss sg13_lv_nmos w=1u l=8u ng=1
* one cascode, holds the units' drains at the reference diode voltage
xcascode0 sink0_tap iref sink0 vss sg13_lv_nmos w=1u l=1u ng=1
* one switch, minimum useful size
xswitch_n0 basep b0 sink0_tap vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* one switch, minimum useful size
xdump_n0 rbp b0n sink0_tap vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* source array, 2 um by 4 um units, bit k as 2^k fingers
* 32 units, 8 um2, weak inversion keeps vds low at 1.14 V
xsource5 source5_tap gp vdd vdd sg13_lv_pmos w=64u l=4u ng=32
* 32 switch fingers, minimum useful size
xswitch_p5 basen b5n source5_tap vdd sg13_lv_pmos w=9.6u l=0.13u ng=32
* 32 switch fingers, minimum useful size
xdump_p5 rbn b5 source5_tap vdd sg13_lv_pmos w=9.6u l=0.13u ng=32
* 16 units, 8 um2, weak inversion keeps vds low at 1.14 V
xsource4 source4_tap gp vdd vdd sg13_lv_pmos w=32u l=4u ng=16
* 16 switch fingers, minimum useful size
xswitch_p4 basen b4n source4_tap vdd sg13_lv_pmos w=4.8u l=0.13u ng=16
* 16 switch fingers, minimum useful size
xdump_p4 rbn b4 source4_tap vdd sg13_lv_pmos w=4.8u l=0.13u ng=16
* 8 units, 8 um2, weak inversion keeps vds low at 1.14 V
xsource3 source3_tap gp vdd vdd sg13_lv_pmos w=16u l=4u ng=8
* 8 switch fingers, minimum useful size
xswitch_p3 basen b3n source3_tap vdd sg13_lv_pmos w=2.4u l=0.13u ng=8
* 8 switch fingers, minimum useful size
xdump_p3 rbn b3 source3_tap vdd sg13_lv_pmos w=2.4u l=0.13u ng=8
* 4 units, 8 um2, weak inversion keeps vds low at 1.14 V
xsource2 source2_tap gp vdd vdd sg13_lv_pmos w=8u l=4u ng=4
* 4 switch fingers, minimum useful size
xswitch_p2 basen b2n source2_tap vdd sg13_lv_pmos w=1.2u l=0.13u ng=4
* 4 switch fingers, minimum useful size
xdump_p2 rbn b2 source2_tap vdd sg13_lv_pmos w=1.2u l=0.13u ng=4
* 2 units, 8 um2, weak inversion keeps vds low at 1.14 V
xsource1 source1_tap gp vdd vdd sg13_lv_pmos w=4u l=4u ng=2
* 2 switch fingers, minimum useful size
xswitch_p1 basen b1n source1_tap vdd sg13_lv_pmos w=0.6u l=0.13u ng=2
* 2 switch fingers, minimum useful size
xdump_p1 rbn b1 source1_tap vdd sg13_lv_pmos w=0.6u l=0.13u ng=2
* one unit, 8 um2, weak inversion keeps vds low at 1.14 V
xsource0 source0_tap gp vdd vdd sg13_lv_pmos w=2u l=4u ng=1
* one switch, minimum useful size
xswitch_p0 basen b0n source0_tap vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* one switch, minimum useful size
xdump_p0 rbn b0 source0_tap vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

.ends threshold_dac
