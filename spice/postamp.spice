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
* 30 units, 0.6 ma, wide for low vdsat
xmtail1 tail1 ibias vss vss sg13_lv_nmos w=4u l=0.5u m=30
* 60 units, 1.2 ma, gm for the low r_l2
xmtail2 tail2 ibias vss vss sg13_lv_nmos w=4u l=0.5u m=60

* stage 1
* wide for headroom at 0.75 v input
xm1p mid1n gp tail1 vss sg13_lv_nmos w=36u l=0.18u ng=6
* wide for headroom at 0.75 v input
xm1n mid1p gn tail1 vss sg13_lv_nmos w=36u l=0.18u ng=6
* 1.3 kohm, sets stage 2 input level
xrl1p vdd mid1p vss rppd w=2u l=10u b=0
* 1.3 kohm, sets stage 2 input level
xrl1n vdd mid1n vss rppd w=2u l=10u b=0

* stage 2
* gm 7.5 ms at 0.6 ma
xm2p outp mid1n tail2 vss sg13_lv_nmos w=60u l=0.18u ng=12
* gm 7.5 ms at 0.6 ma
xm2n outn mid1p tail2 vss sg13_lv_nmos w=60u l=0.18u ng=12
* 0.7 kohm, drives both comparator networks, about 330 ff
xrl2p vdd outp vss rppd w=2u l=5.4u b=0
* 0.7 kohm, drives both comparator networks, about 330 ff
xrl2n vdd outn vss rppd w=2u l=5.4u b=0
.ends postamp
