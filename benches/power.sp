tokstop power: idle supply current after settling
.include $ROOT/benches/channel.inc

vdd vdd 0 {vdd}
iph 0 pd 0

.control
set num_threads=1
save i(vdd) v(vdd)
tran 1n 2u 0 10n
let supply_power = -i(vdd) * v(vdd)
meas tran power_w avg supply_power from=1.5u to=2u
let power_mw = power_w * 1e3
print power_mw
.endc
.end
