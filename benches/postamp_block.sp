post-amplifier with tia-like sources and comparator-network loads
* stage 2 load: both comparator networks of a side, drawn and extracted, about 330 fF
vdd vdd 0 {vdd}

* tia outputs, dummy to inp and signal to inn
vsp srcp 0 dc 0.47 ac 0.5 pwl(0 0.47 2.6u 0.47 2.6015u 0.25 2.6215u 0.25 2.623u 0.47)
vsn srcn 0 dc 0.47 ac -0.5 pwl(0 0.47
+ 0.5u 0.47 0.5015u 0.46 0.503u 0.46 0.5045u 0.47
+ 0.9u 0.47 0.9015u 0.44 0.903u 0.44 0.9045u 0.47
+ 1.3u 0.47 1.3015u 0.37 1.303u 0.37 1.3045u 0.47
+ 1.7u 0.47 1.7015u 0.25 1.703u 0.25 1.7045u 0.47
+ 2.1u 0.47 2.1015u 0.25 2.1215u 0.25 2.123u 0.47)
rsp srcp inp 300
rsn srcn inn 300

* bias as in the channel; outputs the bench does not use held at their loads' levels
xbias vdd 0 tias tiad ibias cmpl cmph refl refh vcm vcmcmp ialc arm bias
vtias tias 0 {vdd-0.5}
vtiad tiad 0 {vdd-0.5}
vcmpl cmpl 0 0.5
vcmph cmph 0 0.5
vrefl refl 0 0.5
vrefh refh 0 0.5
vialc ialc 0 0.5
xcvcm vcm 0 cap_cmim w=40u l=40u
xcvcmcmp vcmcmp 0 cap_cmim w=58u l=58u

xdut inp inn outp outn vdd 0 ibias vcm vdd 0 postamp
clp outp 0 330f
cln outn 0 330f
bdiff diff 0 v=v(outp)-v(outn)

.control
set num_threads=1
op
let pa_idd_ma = 1e3*(@n.xdut.xmtail1.nsg13_lv_nmos[ids] + @n.xdut.xmtail2.nsg13_lv_nmos[ids] + @n.xdut.xmdiode.nsg13_lv_nmos[ids])
let pa_out_cm_v = (v(outp)+v(outn))/2
let pa_tail1_headroom_mv = 1e3*(@n.xdut.xmtail1.nsg13_lv_nmos[vds] - @n.xdut.xmtail1.nsg13_lv_nmos[vdss])
let pa_tail2_headroom_mv = 1e3*(@n.xdut.xmtail2.nsg13_lv_nmos[vds] - @n.xdut.xmtail2.nsg13_lv_nmos[vdss])
let pa_pair_cgg_ff = 1e15*(@n.xdut.xm1p.nsg13_lv_nmos[cgg])
print pa_idd_ma pa_out_cm_v pa_tail1_headroom_mv pa_tail2_headroom_mv pa_pair_cgg_ff

ac dec 40 1k 10g
let gain = abs(v(outp)-v(outn))
let gain_stage1 = abs(v(xdut.mid1p)-v(xdut.mid1n))/abs(v(xdut.gp)-v(xdut.gn))
let coupling = abs(v(xdut.gp)-v(xdut.gn))/abs(v(inp)-v(inn))
meas ac pa_gain find gain at=20e6
meas ac pa_stage1_gain find gain_stage1 at=20e6
meas ac pa_coupling find coupling at=20e6
let gain_3db = pa_gain/sqrt(2)
meas ac fhigh when gain=gain_3db fall=last
meas ac flow when gain=gain_3db rise=1
let pa_bw_mhz = fhigh/1e6
let pa_hp_khz = flow/1e3
print pa_bw_mhz pa_hp_khz

save diff v(srcn) v(srcp)
tran 0.05n 2.8u 0 0.1n
meas tran width_10mv trig v(diff) val=0.06 td=0.45u rise=1 targ v(diff) val=0.06 td=0.45u fall=1
meas tran width_30mv trig v(diff) val=0.06 td=0.85u rise=1 targ v(diff) val=0.06 td=0.85u fall=1
meas tran width_100mv trig v(diff) val=0.06 td=1.25u rise=1 targ v(diff) val=0.06 td=1.25u fall=1
meas tran width_220mv trig v(diff) val=0.06 td=1.65u rise=1 targ v(diff) val=0.06 td=1.65u fall=1
let pa_width_10mv_ns = 1e9*width_10mv
let pa_width_30mv_ns = 1e9*width_30mv
let pa_width_100mv_ns = 1e9*width_100mv
let pa_width_220mv_ns = 1e9*width_220mv
meas tran swing_pos avg v(diff) from=2.11u to=2.115u
meas tran swing_neg avg v(diff) from=2.61u to=2.615u
let pa_swing_mv = 1e3*swing_pos
let pa_swing_neg_mv = 1e3*swing_neg
meas tran tin trig v(srcn) val=0.36 td=2.12u rise=1 targ v(diff) val=0.06 td=2.12u fall=1
let pa_recover_ns = 1e9*tin
meas tran tsmall trig v(srcn) val=0.42 td=1.302u rise=1 targ v(diff) val=0.06 td=1.302u fall=1
let pa_small_delay_ns = 1e9*tsmall
meas tran peak max v(diff) from=2.1u to=2.2u
meas tran undershoot min v(diff) from=2.123u to=2.3u
let pa_peak_mv = 1e3*peak
let pa_undershoot_mv = 1e3*undershoot
print pa_width_10mv_ns pa_width_30mv_ns pa_width_100mv_ns pa_width_220mv_ns pa_swing_mv pa_swing_neg_mv pa_recover_ns pa_small_delay_ns pa_peak_mv pa_undershoot_mv
.endc
.end
