tokstop startup: bias core held off with the supply up and released at t = 0, in the dark
.include $ROOT/benches/channel.inc

vdd vdd 0 {vdd}
iph 0 pd dc 0

* .ic without uic applies only to the transient's initial point, so the op below still finds
* the working point and the release starts from a core held off
.nodeset v(xdut.xbias.ng)=0.35 v(xdut.xbias.pg)=0.7 v(xdut.xalc.gate)=0.3
.ic v(xdut.xbias.ng)=0 v(xdut.xbias.pg)={vdd}
* with every bias off most nodes float; 1 TOhm to ground lets the held operating point converge
* (it failed at ss with 1.26 V and -40 C) and adds only a picoampere a node
.options rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* working point
op
let core_op = @n.xdut.xbias.xmcore.nsg13_lv_nmos[ids]
let ref_op = @n.xdut.xbias.xmrefl.nsg13_lv_pmos[ids]
let core_target = 0.9 * core_op
set core_threshold = $&core_target
set core_working = $&core_op
set ref_working = $&ref_op
print core_op ref_op

* release, past 10 us so a core that never starts reads the run length;
* the start-up branch is the pull-up stack and the gate pull-down
save v(xdut.arm)
+ @n.xdut.xbias.xmcore.nsg13_lv_nmos[ids] @n.xdut.xbias.xmsu.nsg13_lv_nmos[ids]
+ @n.xdut.xbias.xmpulllo.nsg13_lv_pmos[ids] @n.xdut.xbias.xmrefl.nsg13_lv_pmos[ids]
tran 1n 12u 0 50n
wrdata startup_dark.txt v(xdut.arm)
let core = @n.xdut.xbias.xmcore.nsg13_lv_nmos[ids]
let branch = abs(@n.xdut.xbias.xmsu.nsg13_lv_nmos[ids]) + abs(@n.xdut.xbias.xmpulllo.nsg13_lv_pmos[ids])
let reference = @n.xdut.xbias.xmrefl.nsg13_lv_pmos[ids]
let held_pct = 100 * core[0] / $core_working
print held_pct

* a core that was not held off, or never reaches its working point, reports the run length
let core_up = -1
meas tran core_up when core=$core_threshold rise=1
if core_up < 0
  let start_us = 12
else
  let start_us = 1e6 * core_up
end
if held_pct > 1
  let start_us = 12
end
meas tran branch_end find branch at=12u
meas tran core_end find core at=12u
meas tran reference_end find reference at=12u
let startup_leak_pct = 100 * branch_end / core_end
let reference_end_pct = 100 * reference_end / $ref_working
print start_us startup_leak_pct reference_end_pct
.endc
.end
