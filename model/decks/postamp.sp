post-amp characterisation: both stages from tia-like sources, loaded by both threshold networks and comparators
.include {header}
.include {netlist}

vdd vdd 0 {vdd}

xbias vdd 0 ib_tia_s ib_tia_d ib_pa ib_cmp_l ib_cmp_h iref_l iref_h vcm_pa vcm_cmp ib_alc arm bias
vib_tia_s ib_tia_s 0 {vdd-0.5}
vib_tia_d ib_tia_d 0 {vdd-0.5}
vib_alc ib_alc 0 0.5
xcvcm_pa vcm_pa 0 cap_cmim w=40u l=40u
xcvcm_cmp vcm_cmp 0 cap_cmim w=58u l=58u

* tia outputs at their rest level, a staircase of differential steps
vrest rest 0 0.476
vstep step 0 dc 0 ac 1 pwl(0 0 1n 0)
esp srcp rest step 0 0.5
esn srcn rest step 0 -0.5
rsp srcp inp 50
rsn srcn inn 50

xpostamp inp inn pa_outp pa_outn vdd 0 ib_pa vcm_pa vdd 0 postamp
cw_pa_outp pa_outp 0 30f
cw_pa_outn pa_outn 0 30f
* the hold's overload detector loads both outputs; disarmed, so it never opens the couplings
xhold vdd pa_outp pa_outn track hold 0 vdd 0 hold

* codes 28 and 50
vone one 0 {vdd}
vzero zero 0 0
xdac_low pa_outp pa_outn cmp_low_p cmp_low_n vcm_cmp vcm_cmp zero one one one zero zero iref_l vdd 0 vdd 0 threshold_dac
xdac_high pa_outp pa_outn cmp_high_p cmp_high_n vcm_cmp vcm_cmp one one zero zero one zero iref_h vdd 0 vdd 0 threshold_dac
xcmp_low cmp_low_p cmp_low_n stop1 stop3 vdd 0 ib_cmp_l comparator
xcmp_high cmp_high_p cmp_high_n stop2 stop2_b vdd 0 ib_cmp_h comparator
cl1 stop1 0 60f
cl2 stop2 0 60f
cl3 stop3 0 60f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let low_rest = v(cmp_low_p) - v(cmp_low_n)
let high_rest = v(cmp_high_p) - v(cmp_high_n)
wrdata postamp_rest.txt low_rest high_rest

* small signal of each stage
ac dec 40 10k 10g
wrdata postamp_ac.txt v(inp)-v(inn) v(xpostamp.gp)-v(xpostamp.gn) v(xpostamp.mid1p)-v(xpostamp.mid1n) v(pa_outp)-v(pa_outn) v(cmp_low_p)-v(cmp_low_n) v(cmp_high_p)-v(cmp_high_n)

* static transfer of each stage from the settled ends of 3 ns steps
alter @vstep[pwl] = [ 0 0 1n 0
+ 1.02n 0.002 4n 0.002 4.02n 0 7n 0 7.02n -0.002 10n -0.002 10.02n 0 13n 0
+ 13.02n 0.005 16n 0.005 16.02n 0 19n 0 19.02n -0.005 22n -0.005 22.02n 0 25n 0
+ 25.02n 0.01 28n 0.01 28.02n 0 31n 0 31.02n -0.01 34n -0.01 34.02n 0 37n 0
+ 37.02n 0.02 40n 0.02 40.02n 0 43n 0 43.02n -0.02 46n -0.02 46.02n 0 49n 0
+ 49.02n 0.035 52n 0.035 52.02n 0 55n 0 55.02n -0.035 58n -0.035 58.02n 0 61n 0
+ 61.02n 0.05 64n 0.05 64.02n 0 67n 0 67.02n -0.05 70n -0.05 70.02n 0 73n 0
+ 73.02n 0.075 76n 0.075 76.02n 0 79n 0 79.02n -0.075 82n -0.075 82.02n 0 85n 0
+ 85.02n 0.1 88n 0.1 88.02n 0 91n 0 91.02n -0.1 94n -0.1 94.02n 0 97n 0
+ 97.02n 0.15 100n 0.15 100.02n 0 103n 0 103.02n -0.15 106n -0.15 106.02n 0 109n 0
+ 109.02n 0.22 112n 0.22 112.02n 0 115n 0 115.02n -0.22 118n -0.22 118.02n 0 121n 0
+ 121.02n 0.32 124n 0.32 124.02n 0 127n 0 127.02n -0.32 130n -0.32 130.02n 0 133n 0
+ 133.02n 0.45 136n 0.45 136.02n 0 139n 0 139.02n -0.45 142n -0.45 142.02n 0 145n 0 ]
save v(xpostamp.gp) v(xpostamp.gn) v(xpostamp.mid1p) v(xpostamp.mid1n) v(pa_outp) v(pa_outn)
tran 10p 145n 0 10p
wrdata postamp_steps.txt v(xpostamp.gp)-v(xpostamp.gn) v(xpostamp.mid1p)-v(xpostamp.mid1n) v(pa_outp)-v(pa_outn)
.endc
.end
