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
* may grow to 10 ns, since the loop moves over microseconds; with 20 ns ss_cold stopped with timestep
* too small where the boost started
vgrid_dark grid_dark 0 pwl(
+ 0.0n 0 0.1n 0 0.2n 0 0.3n 0 0.4n 0 0.5n 0 0.6n 0 0.7n 0 0.8n 0 0.9n 0 1.0n 0 1.1n 0 1.2n 0
+ 1.3n 0 1.4n 0 1.5n 0 1.6n 0 1.7n 0 1.8n 0 1.9n 0 2.0n 0 2.1n 0 2.2n 0 2.3n 0 2.4n 0 2.5n 0
+ 2.6n 0 2.7n 0 2.8n 0 2.9n 0 3.0n 0 3.1n 0 3.2n 0 3.3n 0 3.4n 0 3.5n 0 3.6n 0 3.7n 0 3.8n 0
+ 3.9n 0 4.0n 0 4.1n 0 4.2n 0 4.3n 0 4.4n 0 4.5n 0 4.6n 0 4.7n 0 4.8n 0 4.9n 0 5.0n 0 5.1n 0
+ 5.2n 0 5.3n 0 5.4n 0 5.5n 0 5.6n 0 5.7n 0 5.8n 0 5.9n 0 6.0n 0 6.1n 0 6.2n 0 6.3n 0 6.4n 0
+ 6.5n 0 6.6n 0 6.7n 0 6.8n 0 6.9n 0 7.0n 0 7.1n 0 7.2n 0 7.3n 0 7.4n 0 7.5n 0 7.6n 0 7.7n 0
+ 7.8n 0 7.9n 0 8.0n 0
+ td=2u)
rgrid_dark grid_dark 0 1k
vgrid_on_10 grid_on_10 0 pwl(
+ 0.0n 0 0.1n 0 0.2n 0 0.3n 0 0.4n 0 0.5n 0 0.6n 0 0.7n 0 0.8n 0 0.9n 0 1.0n 0 1.1n 0 1.2n 0
+ 1.3n 0 1.4n 0 1.5n 0 1.6n 0 1.7n 0 1.8n 0 1.9n 0 2.0n 0 2.1n 0 2.2n 0 2.3n 0 2.4n 0 2.5n 0
+ 2.6n 0 2.7n 0 2.8n 0 2.9n 0 3.0n 0 3.1n 0 3.2n 0 3.3n 0 3.4n 0 3.5n 0 3.6n 0 3.7n 0 3.8n 0
+ 3.9n 0 4.0n 0 4.1n 0 4.2n 0 4.3n 0 4.4n 0 4.5n 0 4.6n 0 4.7n 0 4.8n 0 4.9n 0 5.0n 0 5.1n 0
+ 5.2n 0 5.3n 0 5.4n 0 5.5n 0 5.6n 0 5.7n 0 5.8n 0 5.9n 0 6.0n 0 6.1n 0 6.2n 0 6.3n 0 6.4n 0
+ 6.5n 0 6.6n 0 6.7n 0 6.8n 0 6.9n 0 7.0n 0 7.1n 0 7.2n 0 7.3n 0 7.4n 0 7.5n 0 7.6n 0 7.7n 0
+ 7.8n 0 7.9n 0 8.0n 0
+ td=15u)
rgrid_on_10 grid_on_10 0 1k
vgrid_on_50 grid_on_50 0 pwl(
+ 0.0n 0 0.1n 0 0.2n 0 0.3n 0 0.4n 0 0.5n 0 0.6n 0 0.7n 0 0.8n 0 0.9n 0 1.0n 0 1.1n 0 1.2n 0
+ 1.3n 0 1.4n 0 1.5n 0 1.6n 0 1.7n 0 1.8n 0 1.9n 0 2.0n 0 2.1n 0 2.2n 0 2.3n 0 2.4n 0 2.5n 0
+ 2.6n 0 2.7n 0 2.8n 0 2.9n 0 3.0n 0 3.1n 0 3.2n 0 3.3n 0 3.4n 0 3.5n 0 3.6n 0 3.7n 0 3.8n 0
+ 3.9n 0 4.0n 0 4.1n 0 4.2n 0 4.3n 0 4.4n 0 4.5n 0 4.6n 0 4.7n 0 4.8n 0 4.9n 0 5.0n 0 5.1n 0
+ 5.2n 0 5.3n 0 5.4n 0 5.5n 0 5.6n 0 5.7n 0 5.8n 0 5.9n 0 6.0n 0 6.1n 0 6.2n 0 6.3n 0 6.4n 0
+ 6.5n 0 6.6n 0 6.7n 0 6.8n 0 6.9n 0 7.0n 0 7.1n 0 7.2n 0 7.3n 0 7.4n 0 7.5n 0 7.6n 0 7.7n 0
+ 7.8n 0 7.9n 0 8.0n 0
+ td=55u)
rgrid_on_50 grid_on_50 0 1k
vgrid_off_10 grid_off_10 0 pwl(
+ 0.0n 0 0.1n 0 0.2n 0 0.3n 0 0.4n 0 0.5n 0 0.6n 0 0.7n 0 0.8n 0 0.9n 0 1.0n 0 1.1n 0 1.2n 0
+ 1.3n 0 1.4n 0 1.5n 0 1.6n 0 1.7n 0 1.8n 0 1.9n 0 2.0n 0 2.1n 0 2.2n 0 2.3n 0 2.4n 0 2.5n 0
+ 2.6n 0 2.7n 0 2.8n 0 2.9n 0 3.0n 0 3.1n 0 3.2n 0 3.3n 0 3.4n 0 3.5n 0 3.6n 0 3.7n 0 3.8n 0
+ 3.9n 0 4.0n 0 4.1n 0 4.2n 0 4.3n 0 4.4n 0 4.5n 0 4.6n 0 4.7n 0 4.8n 0 4.9n 0 5.0n 0 5.1n 0
+ 5.2n 0 5.3n 0 5.4n 0 5.5n 0 5.6n 0 5.7n 0 5.8n 0 5.9n 0 6.0n 0 6.1n 0 6.2n 0 6.3n 0 6.4n 0
+ 6.5n 0 6.6n 0 6.7n 0 6.8n 0 6.9n 0 7.0n 0 7.1n 0 7.2n 0 7.3n 0 7.4n 0 7.5n 0 7.6n 0 7.7n 0
+ 7.8n 0 7.9n 0 8.0n 0
+ td=70u)
rgrid_off_10 grid_off_10 0 1k
vgrid_off_50 grid_off_50 0 pwl(
+ 0.0n 0 0.1n 0 0.2n 0 0.3n 0 0.4n 0 0.5n 0 0.6n 0 0.7n 0 0.8n 0 0.9n 0 1.0n 0 1.1n 0 1.2n 0
+ 1.3n 0 1.4n 0 1.5n 0 1.6n 0 1.7n 0 1.8n 0 1.9n 0 2.0n 0 2.1n 0 2.2n 0 2.3n 0 2.4n 0 2.5n 0
+ 2.6n 0 2.7n 0 2.8n 0 2.9n 0 3.0n 0 3.1n 0 3.2n 0 3.3n 0 3.4n 0 3.5n 0 3.6n 0 3.7n 0 3.8n 0
+ 3.9n 0 4.0n 0 4.1n 0 4.2n 0 4.3n 0 4.4n 0 4.5n 0 4.6n 0 4.7n 0 4.8n 0 4.9n 0 5.0n 0 5.1n 0
+ 5.2n 0 5.3n 0 5.4n 0 5.5n 0 5.6n 0 5.7n 0 5.8n 0 5.9n 0 6.0n 0 6.1n 0 6.2n 0 6.3n 0 6.4n 0
+ 6.5n 0 6.6n 0 6.7n 0 6.8n 0 6.9n 0 7.0n 0 7.1n 0 7.2n 0 7.3n 0 7.4n 0 7.5n 0 7.6n 0 7.7n 0
+ 7.8n 0 7.9n 0 8.0n 0
+ td=110u)
rgrid_off_50 grid_off_50 0 1k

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
tran 0.2n 110.1u 0 10n
wrdata light_step.txt v(stop1) v(stop2) v(stop3)
.endc
.end
