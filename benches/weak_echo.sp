tokstop weak echo: one 2 uA echo, for the mismatch samples
.include $ROOT/benches/channel.inc

vdd vdd 0 {vdd}

* echo timing shared with measure/walk.py
iph 0 pd pwl(0 0 5n 0 6.5n 2u 8n 2u 9.5n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(stop1) v(stop2) v(stop3)
tran 10p 20n 0 40p
wrdata weak_echo.txt v(stop1) v(stop2) v(stop3)
.endc
.end
