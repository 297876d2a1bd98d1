.subckt postamp inp inn outp outn vdd vss ibias vcm track hold

* input coupling and common mode
* 4 pf with half the resistor of a 2 pf coupling, so the resistor's own capacitance, which an
* overload's edge charges before the hold opens, is halved at the same high-pass corner
* 4 pf, high-pass corner 0.73 mhz at tt, under 1 mhz at bcs passives
xccp gp inp cap_cmim w=51.6u l=51.6u
* 4 pf, high-pass corner 0.73 mhz at tt, under 1 mhz at bcs passives
xccn gn inn cap_cmim w=51.6u l=51.6u
* 49.5 kohm with the coupling cap
xrcmp hcp vcm vss rppd w=0.5u l=94.5u b=0
* 49.5 kohm with the coupling cap
xrcmn hcn vcm vss rppd w=0.5u l=94.5u b=0

* baseline hold
* pmos gates alone: an overload pulls gn down, the pmos turns itself off and the resistor end stays
* near vcm until hold rises, so the resistor's own capacitance gives gn little charge; track is unused
* at the coupling end, a few kohm at rest against the 49.5 kohm
xholdp_p gp hold hcp vdd sg13_lv_pmos w=2u l=0.13u ng=1
* as the p side, so the injection is common mode
xholdp_n gn hold hcn vdd sg13_lv_pmos w=2u l=0.13u ng=1

* tail mirror
* unit for 20 ua, wide for low vdsat in the tails
xmdiode ibias ibias vss vss sg13_lv_nmos w=8u l=0.5u
* 30 units, 0.6 ma
xmtail1 tail1 ibias vss vss sg13_lv_nmos w=8u l=0.5u m=30
* 60 units, 1.2 ma, gm for the low r_l2
xmtail2 tail2 ibias vss vss sg13_lv_nmos w=8u l=0.5u m=60

* stage 1
* wide, gain with little drop across r_l1
xm1p mid1n gp tail1 vss sg13_lv_nmos w=72u l=0.18u ng=12
* wide, gain with little drop across r_l1
xm1n mid1p gn tail1 vss sg13_lv_nmos w=72u l=0.18u ng=12
* 1.1 kohm, keeps stage 2 tail out of triode at ss hot
xrl1p vdd mid1p vss rppd w=2u l=8.4u b=0
* 1.1 kohm, keeps stage 2 tail out of triode at ss hot
xrl1n vdd mid1n vss rppd w=2u l=8.4u b=0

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
