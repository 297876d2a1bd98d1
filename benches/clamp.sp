tokstop clamp: one 10 mA echo
.include $ROOT/benches/channel.inc

vdd vdd 0 {vdd}
iph 0 pd pwl(0 0 5n 0 6.5n 10m 8n 10m 9.5n 0)

.control
set num_threads=1
save v(iin)
tran 10p 30n 0 10p
meas tran input_peak_v max v(iin)
.endc
.end
