tokstop walk: 13 table and 12 check echoes from 2 uA to 10 mA
.include $ROOT/benches/channel.inc
.param amp=2u

vdd vdd 0 {vdd}

* echo timing shared with measure/walk.py
iph 0 pd pwl(0 0 5n 0 6.5n {amp} 8n {amp} 9.5n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(stop1) v(stop2) v(stop3)

foreach k 00 01 02 03 04 05 06 07 08 09 10 11 12
  let amplitude = 2e-6 * 5000 ^ ($k / 12)
  alterparam amp = $&amplitude
  reset
  tran 10p 40n 0 10p
  wrdata walk_table_{$k}.txt v(stop1) v(stop2) v(stop3)
  destroy all
end

foreach k 00 01 02 03 04 05 06 07 08 09 10 11
  let amplitude = 2e-6 * 5000 ^ (($k + 0.5) / 12)
  alterparam amp = $&amplitude
  reset
  tran 10p 40n 0 10p
  wrdata walk_check_{$k}.txt v(stop1) v(stop2) v(stop3)
  destroy all
end
.endc
.end
