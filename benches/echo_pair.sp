tokstop echo pair: a 2 uA echo 50 to 400 ns after a 10 mA or a 1 mA echo, and two lone echoes
.include $ROOT/benches/channel.inc
.param strong=0 weak=2u lag=50n

vdd vdd 0 {vdd}

* strong echo at 5 ns, weak echo lag later, timing shared with measure/echo_pair.py
iph 0 pd pwl(0 0 5n 0 6.5n {strong} 8n {strong} 9.5n 0
+ {5n+lag} 0 {6.5n+lag} {weak} {8n+lag} {weak} {9.5n+lag} 0)

* breakpoints every 200 ps through the strong echo and its release, and every 100 ps through the
* weak echo, whose edges moved by up to 30 ps under a step bound alone; between them the step may
* grow to 1 ns, which moved stop1 by up to 1.2 ps and the width by up to 2.4 ps against a 0.2 ns bound
vstrong_grid strong_grid 0 pwl(
+ 0.0n 0 0.2n 0 0.4n 0 0.6n 0 0.8n 0 1.0n 0 1.2n 0 1.4n 0 1.6n 0 1.8n 0 2.0n 0 2.2n 0
+ 2.4n 0 2.6n 0 2.8n 0 3.0n 0 3.2n 0 3.4n 0 3.6n 0 3.8n 0 4.0n 0 4.2n 0 4.4n 0 4.6n 0
+ 4.8n 0 5.0n 0 5.2n 0 5.4n 0 5.6n 0 5.8n 0 6.0n 0 6.2n 0 6.4n 0 6.6n 0 6.8n 0 7.0n 0
+ 7.2n 0 7.4n 0 7.6n 0 7.8n 0 8.0n 0 8.2n 0 8.4n 0 8.6n 0 8.8n 0 9.0n 0 9.2n 0 9.4n 0
+ 9.6n 0 9.8n 0 10.0n 0 10.2n 0 10.4n 0 10.6n 0 10.8n 0 11.0n 0 11.2n 0 11.4n 0 11.6n 0 11.8n 0
+ 12.0n 0 12.2n 0 12.4n 0 12.6n 0 12.8n 0 13.0n 0 13.2n 0 13.4n 0 13.6n 0 13.8n 0 14.0n 0 14.2n 0
+ 14.4n 0 14.6n 0 14.8n 0 15.0n 0 15.2n 0 15.4n 0 15.6n 0 15.8n 0 16.0n 0 16.2n 0 16.4n 0 16.6n 0
+ 16.8n 0 17.0n 0 17.2n 0 17.4n 0 17.6n 0 17.8n 0 18.0n 0 18.2n 0 18.4n 0 18.6n 0 18.8n 0 19.0n 0
+ 19.2n 0 19.4n 0 19.6n 0 19.8n 0 20.0n 0
+ td=4.8n)
rstrong_grid strong_grid 0 1k
vgrid grid 0 pwl(
+ 0.0n 0 0.1n 0 0.2n 0 0.3n 0 0.4n 0 0.5n 0 0.6n 0 0.7n 0 0.8n 0 0.9n 0 1.0n 0 1.1n 0
+ 1.2n 0 1.3n 0 1.4n 0 1.5n 0 1.6n 0 1.7n 0 1.8n 0 1.9n 0 2.0n 0 2.1n 0 2.2n 0 2.3n 0
+ 2.4n 0 2.5n 0 2.6n 0 2.7n 0 2.8n 0 2.9n 0 3.0n 0 3.1n 0 3.2n 0 3.3n 0 3.4n 0 3.5n 0
+ 3.6n 0 3.7n 0 3.8n 0 3.9n 0 4.0n 0 4.1n 0 4.2n 0 4.3n 0 4.4n 0 4.5n 0 4.6n 0 4.7n 0
+ 4.8n 0 4.9n 0 5.0n 0 5.1n 0 5.2n 0 5.3n 0 5.4n 0 5.5n 0 5.6n 0 5.7n 0 5.8n 0 5.9n 0
+ 6.0n 0 6.1n 0 6.2n 0 6.3n 0 6.4n 0 6.5n 0 6.6n 0 6.7n 0 6.8n 0 6.9n 0 7.0n 0 7.1n 0
+ 7.2n 0 7.3n 0 7.4n 0 7.5n 0 7.6n 0 7.7n 0 7.8n 0 7.9n 0 8.0n 0
+ td={5n+lag})
rgrid grid 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(stop1) v(stop2) v(stop3)

* pairs
foreach strong 10 1
  foreach lag 050 070 100 200 400
    let current = $strong * 1e-3
    let delay = $lag * 1e-9
    let stop = delay + 25e-9
    alterparam strong = $&current
    alterparam weak = 2e-6
    alterparam lag = $&delay
    reset
    tran 0.2n $&stop 0 1n
    wrdata pair_{$strong}ma_{$lag}ns.txt v(stop1) v(stop2) v(stop3)
    destroy all
  end
end

* lone echoes at the first two table amplitudes, timed where the 50 ns pairs place their weak echo
foreach k 00 01
  let amplitude = 2e-6 * 5000 ^ ($k / 12)
  alterparam strong = 0
  alterparam weak = $&amplitude
  alterparam lag = 50e-9
  reset
  tran 0.2n 75n 0 1n
  wrdata lone_{$k}.txt v(stop1) v(stop2) v(stop3)
  destroy all
end
.endc
.end
