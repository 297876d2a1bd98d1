.subckt comparator inp inn out outb vdd vss ibias

* bias mirror
* unit finger for every tail
xmb ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1

* preamplifier
* wl 8 um2 for 2 mV offset sigma, wide for gm
xm1 a1n inp tail1 vss sg13_lv_nmos w=16u l=0.5u ng=8
* wl 8 um2 for 2 mV offset sigma, wide for gm
xm2 a1p inn tail1 vss sg13_lv_nmos w=16u l=0.5u ng=8
* 200 uA tail, wide for headroom at 1.14 V
xm3 tail1 ibias vss vss sg13_lv_nmos w=20u l=0.5u ng=10
* 3.5 kohm load in two halves for the abba layout, 0.35 V drop
* each half shorter by one head's 35 ohm, so the sum equals one 13.2 um resistor
xr1a vdd r1m vss rppd w=1u l=6.465u b=0
* second half of the 3.5 kohm load
xr1b r1m a1n vss rppd w=1u l=6.465u b=0
* 3.5 kohm load in two halves, as xr1
xr2a vdd r2m vss rppd w=1u l=6.465u b=0
* second half of the 3.5 kohm load
xr2b r2m a1p vss rppd w=1u l=6.465u b=0

* first limiter
* wl 3.2 um2, offset divided by preamp gain
xm4 a2n a1p tail2 vss sg13_lv_nmos w=8u l=0.4u ng=4
* wl 3.2 um2, offset divided by preamp gain
xm5 a2p a1n tail2 vss sg13_lv_nmos w=8u l=0.4u ng=4
* 280 uA tail
xm6 tail2 ibias vss vss sg13_lv_nmos w=28u l=0.5u ng=14
* 2.5 kohm load in two halves, 0.35 V drop, low for speed
* each half shorter by one head's 35 ohm, so the sum equals one 9.4 um resistor
xr3a vdd r3m vss rppd w=1u l=4.565u b=0
* second half of the 2.5 kohm load
xr3b r3m a2n vss rppd w=1u l=4.565u b=0
* 2.5 kohm load in two halves, as xr3
xr4a vdd r4m vss rppd w=1u l=4.565u b=0
* second half of the 2.5 kohm load
xr4b r4m a2p vss rppd w=1u l=4.565u b=0

* second limiter, true side
* l 0.3 for gain, short enough for speed
xm7 d3p a2p tail3p vss sg13_lv_nmos w=6u l=0.3u ng=3
* l 0.3 for gain, short enough for speed
xm8 o3p a2n tail3p vss sg13_lv_nmos w=6u l=0.3u ng=3
* mirror diode, wide for low vsg
xm9 d3p d3p vdd vdd sg13_lv_pmos w=12u l=0.3u ng=6
* mirror output, equal to diode
xm10 o3p d3p vdd vdd sg13_lv_pmos w=12u l=0.3u ng=6
* 180 uA tail
xm11 tail3p ibias vss vss sg13_lv_nmos w=18u l=0.5u ng=9

* second limiter, complement side
* l 0.3 for gain, short enough for speed
xm12 d3n a2n tail3n vss sg13_lv_nmos w=6u l=0.3u ng=3
* l 0.3 for gain, short enough for speed
xm13 o3n a2p tail3n vss sg13_lv_nmos w=6u l=0.3u ng=3
* mirror diode, wide for low vsg
xm14 d3n d3n vdd vdd sg13_lv_pmos w=12u l=0.3u ng=6
* mirror output, equal to diode
xm15 o3n d3n vdd vdd sg13_lv_pmos w=12u l=0.3u ng=6
* 180 uA tail
xm16 tail3n ibias vss vss sg13_lv_nmos w=18u l=0.5u ng=9

* true driver
* small first inverter, light load on o3p
xm17 i4p o3p vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* small first inverter, light load on o3p
xm18 i4p o3p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* drives 50 fF and one inverter
xm19 out i4p vss vss sg13_lv_nmos w=3u l=0.13u ng=2
* drives 50 fF and one inverter
xm20 out i4p vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2

* complement driver
* small first inverter, light load on o3n
xm21 i4n o3n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* small first inverter, light load on o3n
xm22 i4n o3n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* drives 50 fF and one inverter
xm23 outb i4n vss vss sg13_lv_nmos w=3u l=0.13u ng=2
* drives 50 fF and one inverter
xm24 outb i4n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2

.ends comparator
