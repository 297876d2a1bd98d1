tokstop echo: a quiet microsecond, then echoes of 2 uA, 10 mA, 2 uA, 20 uA, 1 mA and 2 uA
.include $ROOT/benches/channel.inc

vdd vdd 0 {vdd}

* echo train shared with measure/echo.py
iph 0 pd pwl(0 0
+ 1.1u 0 1.1015u 2u 1.103u 2u 1.1045u 0
+ 2.1u 0 2.1015u 10m 2.103u 10m 2.1045u 0
+ 3.1u 0 3.1015u 2u 3.103u 2u 3.1045u 0
+ 4.1u 0 4.1015u 20u 4.103u 20u 4.1045u 0
+ 5.1u 0 5.1015u 1m 5.103u 1m 5.1045u 0
+ 6.1u 0 6.1015u 2u 6.103u 2u 6.1045u 0)

* breakpoints every 100 ps through the first 10 ns of each echo, coarse steps between
vgrid1 grid1 0 pulse(0 0 1.1u 0.1n 0.1n 0.1n 0.4n 25)
vgrid2 grid2 0 pulse(0 0 2.1u 0.1n 0.1n 0.1n 0.4n 25)
vgrid3 grid3 0 pulse(0 0 3.1u 0.1n 0.1n 0.1n 0.4n 25)
vgrid4 grid4 0 pulse(0 0 4.1u 0.1n 0.1n 0.1n 0.4n 25)
vgrid5 grid5 0 pulse(0 0 5.1u 0.1n 0.1n 0.1n 0.4n 25)
vgrid6 grid6 0 pulse(0 0 6.1u 0.1n 0.1n 0.1n 0.4n 25)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(stop1) v(stop2) v(stop3)
tran 0.2n 7u 0 2n
wrdata echo.txt v(stop1) v(stop2) v(stop3)
.endc
.end
