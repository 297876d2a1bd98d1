channel echo: one trapezoid, as in the walk bench
.include {header}
.include {netlist}
{channel}

vdd vdd 0 {vdd}
iph 0 pd pwl(0 0 5n 0 6.5n {amplitude} 8n {amplitude} 9.5n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(stop1) v(stop2) v(stop3)
tran 10p 40n 0 10p
wrdata echo.txt v(stop1) v(stop2) v(stop3)
.endc
.end
