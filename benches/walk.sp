tokstop walk: 13 table echoes from 2 uA to 10 mA, and 12 check echoes at the typical corner or where allchecks=1
.include $ROOT/benches/channel.inc
.param amp=2u
* 1 runs the check echoes at the fine step at any temperature (make walk-temperature)
.param allchecks=0

vdd vdd 0 {vdd}

* echo timing shared with measure/walk.py
iph 0 pd pwl(0 0 5n 0 6.5n {amp} 8n {amp} 9.5n 0)

* run temperature, for the control section
btemp run_temp 0 v=temper
vallchecks run_allchecks 0 {allchecks}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* residual walk binds at the typical corner alone, so the check echoes and the fine step run only there
* and in the temperature sweep; elsewhere the rows count stops and rising widths, whose narrowest step is over 100 ps
op
let typical = (abs(v(run_temp) - 27) lt 0.5) and (abs(v(vdd) - 1.2) lt 1e-3)
let checked = typical or (v(run_allchecks) gt 0.5)
if checked
  set checks = 1
  set bound = 10p
else
  set checks = 0
  set bound = 40p
end
destroy all
save v(stop1) v(stop2) v(stop3)

foreach k 00 01 02 03 04 05 06 07 08 09 10 11 12
  let amplitude = 2e-6 * 5000 ^ ($k / 12)
  alterparam amp = $&amplitude
  reset
  tran 10p 32n 0 $bound
  wrdata walk_table_{$k}.txt v(stop1) v(stop2) v(stop3)
  destroy all
end

if $checks = 1
foreach k 00 01 02 03 04 05 06 07 08 09 10 11
  let amplitude = 2e-6 * 5000 ^ (($k + 0.5) / 12)
  alterparam amp = $&amplitude
  reset
  tran 10p 32n 0 10p
  wrdata walk_check_{$k}.txt v(stop1) v(stop2) v(stop3)
  destroy all
end
end
.endc
.end
