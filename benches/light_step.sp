tokstop light step: 100 uA of background switched on and off, weak echoes 10 and 50 us after each edge
.include $ROOT/benches/channel.inc
.param background=100u

vdd vdd 0 {vdd}

* timing shared with measure/light_step.py: a dark echo, light on at 5 us with echoes 10 and 50 us
* later, light off at 60 us with echoes 10 and 50 us later, each light edge 10 ns
ibg 0 pd pwl(0 0 5u 0 5.01u {background} 60u {background} 60.01u 0)
iph 0 pd pwl(0 0
+ 2u 0 2.0015u 2u 2.003u 2u 2.0045u 0
+ 15u 0 15.0015u 2u 15.003u 2u 15.0045u 0
+ 55u 0 55.0015u 2u 55.003u 2u 55.0045u 0
+ 70u 0 70.0015u 2u 70.003u 2u 70.0045u 0
+ 110u 0 110.0015u 2u 110.003u 2u 110.0045u 0)

* breakpoints every 100 ps through each echo, as in the echo pair bench; between echoes the step
* may grow to 20 ns, since the loop moves over microseconds; before the loop's detector nodes had
* their 25 fF, 20 ns stopped ss_cold with timestep too small where the boost started
vgrid_dark grid_dark 0 pulse(0 0 2u 0.1n 0.1n 0.1n 0.4n 20)
vgrid_on_10 grid_on_10 0 pulse(0 0 15u 0.1n 0.1n 0.1n 0.4n 20)
vgrid_on_50 grid_on_50 0 pulse(0 0 55u 0.1n 0.1n 0.1n 0.4n 20)
vgrid_off_10 grid_off_10 0 pulse(0 0 70u 0.1n 0.1n 0.1n 0.4n 20)
vgrid_off_50 grid_off_50 0 pulse(0 0 110u 0.1n 0.1n 0.1n 0.4n 20)

* steps of at most a nanosecond for a microsecond after each light edge, through the hold's time-out,
* where ff_cold stopped with timestep too small under a 20 ns bound
vgrid_on grid_on 0 pulse(0 1m 5u 1n 1n 0 2n 500)
rgrid_on grid_on 0 1k
vgrid_off grid_off 0 pulse(0 1m 60u 1n 1n 0 2n 500)
rgrid_off grid_off 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(stop1) v(stop2) v(stop3)
tran 0.2n 110.1u 0 20n
wrdata light_step.txt v(stop1) v(stop2) v(stop3)
.endc
.end
