.subckt threshold_dac_sink drain dump on off gate cascode vss
* 8 um2 for 4 % unit match at 10 nA
xm1 source gate vss vss sg13_lv_nmos w=1u l=8u ng=1
* holds the unit drain at the reference diode voltage
xm4 tap cascode source vss sg13_lv_nmos w=1u l=1u ng=1
* switch, minimum useful size
xm2 drain on tap vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* switch, minimum useful size
xm3 dump off tap vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends threshold_dac_sink

.subckt threshold_dac_source drain dump on off gate vdd
* 8 um2, weak inversion keeps vds low at 1.14 V
xm1 tap gate vdd vdd sg13_lv_pmos w=2u l=4u ng=1
* switch, minimum useful size
xm2 drain on tap vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* switch, minimum useful size
xm3 dump off tap vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends threshold_dac_source

.subckt threshold_dac inp inn outp outn rbp rbn b5 b4 b3 b2 b1 b0 iref vdd vss

* coupling
* 1.73 pF, 0.83 MHz at tt with r_b, top plate on the comparator side
xcp outp inp cap_cmim w=34u l=34u
* 1.73 pF, 0.83 MHz at tt with r_b, top plate on the comparator side
xcn outn inn cap_cmim w=34u l=34u

* input bias resistors
* 100 kohm with the coupling
xrp outp rbp vss rppd w=0.5u l=197u b=0
* 100 kohm with the coupling
xrn outn rbn vss rppd w=0.5u l=197u b=0

* reference
* 100 units in parallel
xm1 gn gn vss vss sg13_lv_nmos w=100u l=8u ng=100
* 100 unit cascodes, sets the cascode gate
xm16 iref iref gn vss sg13_lv_nmos w=100u l=1u ng=100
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

* sink array, one instance a bit
xn5 outp rbp b5 b5n gn iref vss threshold_dac_sink m=32
xn4 outp rbp b4 b4n gn iref vss threshold_dac_sink m=16
xn3 outp rbp b3 b3n gn iref vss threshold_dac_sink m=8
xn2 outp rbp b2 b2n gn iref vss threshold_dac_sink m=4
xn1 outp rbp b1 b1n gn iref vss threshold_dac_sink m=2
xn0 outp rbp b0 b0n gn iref vss threshold_dac_sink m=1

* source array, one instance a bit
xp5 outn rbn b5n b5 gp vdd threshold_dac_source m=32
xp4 outn rbn b4n b4 gp vdd threshold_dac_source m=16
xp3 outn rbn b3n b3 gp vdd threshold_dac_source m=8
xp2 outn rbn b2n b2 gp vdd threshold_dac_source m=4
xp1 outn rbn b1n b1 gp vdd threshold_dac_source m=2
xp0 outn rbn b0n b0 gp vdd threshold_dac_source m=1

.ends threshold_dac
