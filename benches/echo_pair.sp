tokstop echo pair: a 2 uA echo 50 to 400 ns after a 10 mA or a 1 mA echo, and two lone echoes
.include $ROOT/benches/channel.inc
.param strong=0 weak=2u lag=50n

vdd vdd 0 {vdd}

* strong echo at 5 ns, weak echo lag later, timing shared with measure/echo_pair.py
iph 0 pd pwl(0 0 5n 0 6.5n {strong} 8n {strong} 9.5n 0
+ {5n+lag} 0 {6.5n+lag} {weak} {8n+lag} {weak} {9.5n+lag} 0)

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
    let stop = delay + 40e-9
    alterparam strong = $&current
    alterparam weak = 2e-6
    alterparam lag = $&delay
    reset
    tran 0.2n $&stop 0 0.2n
    wrdata pair_{$strong}ma_{$lag}ns.txt v(stop1) v(stop2) v(stop3)
    destroy all
  end
end

* lone echoes at the first two table amplitudes, placed as a weak echo 50 ns after its pair
foreach k 00 01
  let amplitude = 2e-6 * 5000 ^ ($k / 12)
  alterparam strong = 0
  alterparam weak = $&amplitude
  alterparam lag = 50e-9
  reset
  tran 0.2n 90n 0 0.2n
  wrdata lone_{$k}.txt v(stop1) v(stop2) v(stop3)
  destroy all
end
.endc
.end
