tokstop bump: echo-shaped bumps between vss and the detector return, no photocurrent
.include $ROOT/benches/channel.inc

vdd vdd 0 {vdd}

* probe of the dummy's capacitor at the corner
vprobe probe 0 dc 0 ac 1
xcprobe probe 0 cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* dummy capacitance from the probe's admittance at 1 MHz
ac lin 1 1meg 1meg
let dummy_pf = abs(imag(i(vprobe))) / (2 * pi * 1e6) * 1e12
print dummy_pf
let matched = dummy_pf * 1e-12
set cpd_matched = "$&matched"
destroy all
save v(stop1) v(stop2) v(stop3)

* matched photodiode, bumps every 300 ns, shared with measure/bump.py
alterparam cpd = $cpd_matched
reset
alter @vret[pwl] = [ 0 0
+ 50n 0 51.5n 10m 53n 10m 54.5n 0 350n 0 351.5n -10m 353n -10m 354.5n 0
+ 650n 0 651.5n 20m 653n 20m 654.5n 0 950n 0 951.5n -20m 953n -20m 954.5n 0
+ 1250n 0 1251.5n 40m 1253n 40m 1254.5n 0 1550n 0 1551.5n -40m 1553n -40m 1554.5n 0
+ 1850n 0 1851.5n 80m 1853n 80m 1854.5n 0 2150n 0 2151.5n -80m 2153n -80m 2154.5n 0 ]
tran 0.2n 2.4u 0 2n
wrdata bump_matched.txt v(stop1) v(stop2) v(stop3)
destroy all

* photodiode 10% above and below the dummy
foreach percent 110 090
  let capacitance = $cpd_matched * $percent / 100
  alterparam cpd = $&capacitance
  reset
  alter @vret[pwl] = [ 0 0 50n 0 51.5n 4m 53n 4m 54.5n 0 350n 0 351.5n -4m 353n -4m 354.5n 0 ]
  tran 0.2n 600n 0 2n
  wrdata bump_{$percent}.txt v(stop1) v(stop2) v(stop3)
  destroy all
end
.endc
.end
