tokstop ready: bias core held off and released at t = 0, a 2 uA echo 2 us later against the same echo from the working point
.include $ROOT/benches/channel.inc
.param background=0 ng_start=0 pg_start={vdd}

vdd vdd 0 {vdd}

* background present from before the release, and a 2 uA echo 2 us after it, timing shared with measure/startup.py
ibg 0 pd dc {background}
iph 0 pd pwl(0 0 2u 0 2.0015u 2u 2.003u 2u 2.0045u 0)

* breakpoints every 100 ps through the echo, as in the echo pair bench; the quiet stretches take coarse steps
vgrid grid 0 pwl(
+ 0.0n 0 0.1n 0 0.2n 0 0.3n 0 0.4n 0 0.5n 0 0.6n 0 0.7n 0 0.8n 0 0.9n 0 1.0n 0 1.1n 0
+ 1.2n 0 1.3n 0 1.4n 0 1.5n 0 1.6n 0 1.7n 0 1.8n 0 1.9n 0 2.0n 0 2.1n 0 2.2n 0 2.3n 0
+ 2.4n 0 2.5n 0 2.6n 0 2.7n 0 2.8n 0 2.9n 0 3.0n 0 3.1n 0 3.2n 0 3.3n 0 3.4n 0 3.5n 0
+ 3.6n 0 3.7n 0 3.8n 0 3.9n 0 4.0n 0 4.1n 0 4.2n 0 4.3n 0 4.4n 0 4.5n 0 4.6n 0 4.7n 0
+ 4.8n 0 4.9n 0 5.0n 0 5.1n 0 5.2n 0 5.3n 0 5.4n 0 5.5n 0 5.6n 0 5.7n 0 5.8n 0 5.9n 0
+ 6.0n 0 6.1n 0 6.2n 0 6.3n 0 6.4n 0 6.5n 0 6.6n 0 6.7n 0 6.8n 0 6.9n 0 7.0n 0 7.1n 0
+ 7.2n 0 7.3n 0 7.4n 0 7.5n 0 7.6n 0 7.7n 0 7.8n 0 7.9n 0 8.0n 0
+ td=2u)
rgrid grid 0 1k

* .ic without uic applies only to the transient's initial point, so the op below still finds
* the working point and a release run starts from a core held off; the steady runs set it to the working point
.nodeset v(xdut.xbias.ng)=0.35 v(xdut.xbias.pg)=0.7 v(xdut.xalc.gate)=0.3
.ic v(xdut.xbias.ng)={ng_start} v(xdut.xbias.pg)={pg_start}
* with every bias off most nodes float; 1 TOhm to ground lets the held operating point converge
* (it failed at ss with 1.26 V and -40 C) and adds only a picoampere a node
.options rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* working point
op
let ng_op = v(xdut.xbias.ng)
let pg_op = v(xdut.xbias.pg)
set ng_working = $&ng_op
set pg_working = $&pg_op

* release in the dark, 12 us as in the startup bench, so that a stop up to 10 us after the echo fails the case
save v(stop1) v(stop2) v(stop3) v(xdut.track) v(xdut.hold) v(xdut.arm)
tran 1n 12u 0 50n
wrdata release_dark.txt v(stop1) v(stop2) v(stop3) v(xdut.track) v(xdut.hold) v(xdut.arm)
destroy all

* release under background
alterparam background=100u
reset
* 5 ns bound: with 50 ns steps this run stopped at ss_cold as the hold was armed
save v(stop1) v(stop2) v(stop3) v(xdut.track) v(xdut.hold) v(xdut.arm)
tran 1n 2.04u 0 5n
wrdata release_light.txt v(stop1) v(stop2) v(stop3) v(xdut.track) v(xdut.hold) v(xdut.arm)
destroy all

* the same echo from the working point, under background and in the dark
alterparam ng_start=$ng_working
alterparam pg_start=$pg_working
reset
save v(stop1) v(stop2) v(stop3) v(xdut.track) v(xdut.hold) v(xdut.arm)
tran 1n 2.04u 0 50n
wrdata steady_light.txt v(stop1) v(stop2) v(stop3) v(xdut.track) v(xdut.hold) v(xdut.arm)
destroy all

alterparam background=0
reset
save v(stop1) v(stop2) v(stop3) v(xdut.track) v(xdut.hold) v(xdut.arm)
tran 1n 2.04u 0 50n
wrdata steady_dark.txt v(stop1) v(stop2) v(stop3) v(xdut.track) v(xdut.hold) v(xdut.arm)
.endc
.end
