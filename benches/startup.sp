tokstop startup: supply ramped from 0 V in 10 us, against the working point of an .op
.include $ROOT/benches/channel.inc

vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
iph 0 pd 0

.nodeset v(xdut.xbias.ng)=0.35 v(xdut.xbias.pg)=0.7

.control
set num_threads=1

* working point at full supply
op
let core_op = @n.xdut.xbias.xmcore.nsg13_lv_nmos[ids]
let core_target = 0.9 * core_op
set core_threshold = $&core_target
let supply_target = 0.9 * v(vdd)
set supply_threshold = $&supply_target
print core_op

* ramp; the start-up branch is the pull-up stack and the gate pull-down
save v(vdd) @n.xdut.xbias.xmcore.nsg13_lv_nmos[ids] @n.xdut.xbias.xmsu.nsg13_lv_nmos[ids]
+ @n.xdut.xbias.xmpulllo.nsg13_lv_pmos[ids]
tran 20n 30u
let core = @n.xdut.xbias.xmcore.nsg13_lv_nmos[ids]
let branch = abs(@n.xdut.xbias.xmsu.nsg13_lv_nmos[ids]) + abs(@n.xdut.xbias.xmpulllo.nsg13_lv_pmos[ids])
meas tran supply_up when v(vdd)=$supply_threshold rise=1

* a core that never reaches its working point reports the run length
let core_up = -1
meas tran core_up when core=$core_threshold rise=1
if core_up < 0
  let start_us = 30
else
  let start_us = 1e6 * (core_up - supply_up)
  if start_us < 0
    let start_us = 0
  end
end
meas tran branch_end find branch at=30u
meas tran core_end find core at=30u
let startup_leak_pct = 100 * branch_end / core_end
print start_us startup_leak_pct
.endc
.end
