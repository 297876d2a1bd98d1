.subckt postamp inp inn outp outn vdd vss ibias vcm

* input coupling and common mode
* 2 pf, high-pass corner 0.79 mhz at tt, under 1 mhz at bcs passives
xccp gp inp cap_cmim w=36.5u l=36.5u
* 2 pf, high-pass corner 0.79 mhz at tt, under 1 mhz at bcs passives
xccn gn inn cap_cmim w=36.5u l=36.5u
* 99 kohm with the coupling cap
xrcmp gp vcm vss rppd w=0.5u l=189u b=0
* 99 kohm with the coupling cap
xrcmn gn vcm vss rppd w=0.5u l=189u b=0

* tail mirror
* unit for 20 ua
xmdiode ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u
* 25 units, 0.5 ma, wide for low vdsat
xmtail1 tail1 ibias vss vss sg13_lv_nmos w=4u l=0.5u m=25
* 30 units, 0.6 ma, wide for low vdsat
xmtail2 tail2 ibias vss vss sg13_lv_nmos w=4u l=0.5u m=30

* stage 1
* wide for headroom at 0.75 v input
xm1p mid1n gp tail1 vss sg13_lv_nmos w=30u l=0.18u ng=6
* wide for headroom at 0.75 v input
xm1n mid1p gn tail1 vss sg13_lv_nmos w=30u l=0.18u ng=6
* gain 3.2, sets stage 2 input level
xrl1p vdd mid1p vss rppd w=2u l=9.2u b=0
* gain 3.2, sets stage 2 input level
xrl1n vdd mid1n vss rppd w=2u l=9.2u b=0

* stage 2
* gm 3.6 ms at 0.3 ma
xm2p outp mid1n tail2 vss sg13_lv_nmos w=30u l=0.18u ng=6
* gm 3.6 ms at 0.3 ma
xm2n outn mid1p tail2 vss sg13_lv_nmos w=30u l=0.18u ng=6
* 1.1 kohm, 700 mhz with 220 ff
xrl2p vdd outp vss rppd w=2u l=8.5u b=0
* 1.1 kohm, 700 mhz with 220 ff
xrl2n vdd outn vss rppd w=2u l=8.5u b=0
.ends postamp
