bias block with pin levels, vcm load steps and a supply ramp
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xdut vdd 0 tias tiad pa cmpl cmph refl refh vcmpa vcmcmp alc arm bias

* pin levels of the loads
vtias tias 0 {vdd-0.5}
vtiad tiad 0 {vdd-0.5}
vpa pa 0 0.5
vcmpl cmpl 0 0.5
vcmph cmph 0 0.5
valc alc 0 0.5
* dac reference diodes at their tt levels
vrefl refl 0 0.31
vrefh refh 0 0.41

* dac net current and r_b coupling
icmp vcmcmp 0 dc 0
ccmp vcmcmp 0 4p
cpa vcmpa 0 4p

.nodeset v(xdut.ng)=0.35 v(xdut.pg)=0.7

* second copy held off at full supply until the transient starts
vdd2 vdd2 0 {vdd}
xkick vdd2 0 kbias kbias kload kload kload kload kload kvcm kvcm kbias karm bias
vkbias kbias 0 {vdd-0.5}
vkload kload 0 0.5
ckvcm kvcm 0 4p
.ic v(xkick.ng)=0 v(xkick.pg)={vdd} v(xkick.su)=0

.control
set num_threads=1
op
let ib_tia_s_ua = -1e6*i(vtias)
let ib_tia_d_ua = -1e6*i(vtiad)
let ib_pa_ua = 1e6*i(vpa)
let ib_cmp_l_ua = 1e6*i(vcmpl)
let ib_cmp_h_ua = 1e6*i(vcmph)
let iref_l_ua = 1e6*i(vrefl)
let iref_h_ua = 1e6*i(vrefh)
let vcm_pa_v = v(vcmpa)
let vcm_cmp_v = v(vcmcmp)
let idd_ua = -1e6*i(vdd)
let core_ua = 1e6*@n.xdut.xmcore.nsg13_lv_nmos[ids]
let pullup_na = 1e9*abs(@n.xdut.xmpulllo.nsg13_lv_pmos[ids])
let pullup_pct = 100*pullup_na*1e-9/@n.xdut.xmcore.nsg13_lv_nmos[ids]
let refx_v = v(xdut.refx)
let follower_vds_v = v(xdut.refe) - v(xdut.refx)
let feed_vsd_v = v(vdd) - v(xdut.refd)
let startup_node_v = v(xdut.su)
let icore_op = 0.9*@n.xdut.xmcore.nsg13_lv_nmos[ids]
set core_threshold = $&icore_op
print ib_tia_s_ua ib_tia_d_ua ib_pa_ua ib_cmp_l_ua ib_cmp_h_ua iref_l_ua iref_h_ua
print vcm_pa_v vcm_cmp_v idd_ua core_ua pullup_na pullup_pct
print refx_v follower_vds_v feed_vsd_v startup_node_v

* vcm_cmp with 2.5 ua out of and into the pin
alter icmp dc=2.5u
op
let vcm_sink = v(vcmcmp)
set vcm_sink_v = $&vcm_sink
alter icmp dc=-2.5u
op
let vcm_cmp_shift_mv = 1e3*(v(vcmcmp) - $vcm_sink_v)/2
print vcm_cmp_shift_mv
alter icmp dc=0

* supply ramp from 0 v
save @n.xdut.xmcore.nsg13_lv_nmos[ids] @n.xdut.xmsu.nsg13_lv_nmos[ids] vdd @n.xkick.xmcore.nsg13_lv_nmos[ids] @n.xkick.xmsu.nsg13_lv_nmos[ids]
tran 20n 40u
let icore = @n.xdut.xmcore.nsg13_lv_nmos[ids]
let isu = @n.xdut.xmsu.nsg13_lv_nmos[ids]
let vnine = 0.9*v(vdd)[length(v(vdd))-1]
set supply_threshold = $&vnine
let tcore = 40u
meas tran tcore when icore=$core_threshold rise=1
meas tran tsupply when v(vdd)=$supply_threshold rise=1
let start_us = 1e6*(tcore - tsupply)
meas tran isu_end find isu at=40u
meas tran icore_end find icore at=40u
let startup_leak_pct = 100*isu_end/icore_end
let startup_peak_ua = 1e6*maximum(isu)
print start_us startup_leak_pct startup_peak_ua

* copy released from the off state at full supply
let ikick = @n.xkick.xmcore.nsg13_lv_nmos[ids]
let ikick_su = @n.xkick.xmsu.nsg13_lv_nmos[ids]
let tkick = 40u
meas tran tkick when ikick=$core_threshold rise=1
let kick_start_us = 1e6*tkick
let kick_startup_peak_ua = 1e6*maximum(ikick_su)
let kick_initial_na = 1e9*ikick[0]
print kick_initial_na kick_start_us kick_startup_peak_ua
.endc
.end
