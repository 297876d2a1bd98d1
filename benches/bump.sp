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

* matched photodiode, bumps every 100 ns, shared with measure/bump.py
alterparam cpd = $cpd_matched
reset
alter @vret[pwl] = [ 0 0
+ 50n 0 51.5n 10m 53n 10m 54.5n 0 150n 0 151.5n -10m 153n -10m 154.5n 0
+ 250n 0 251.5n 20m 253n 20m 254.5n 0 350n 0 351.5n -20m 353n -20m 354.5n 0
+ 450n 0 451.5n 40m 453n 40m 454.5n 0 550n 0 551.5n -40m 553n -40m 554.5n 0
+ 650n 0 651.5n 80m 653n 80m 654.5n 0 750n 0 751.5n -80m 753n -80m 754.5n 0 ]
tran 0.2n 800n 0 0.2n
wrdata bump_matched.txt v(stop1) v(stop2) v(stop3)
destroy all

* photodiode 10% above and below the dummy
foreach percent 110 090
  let capacitance = $cpd_matched * $percent / 100
  alterparam cpd = $&capacitance
  reset
  alter @vret[pwl] = [ 0 0 50n 0 51.5n 4m 53n 4m 54.5n 0 150n 0 151.5n -4m 153n -4m 154.5n 0 ]
  tran 0.2n 200n 0 0.2n
  wrdata bump_{$percent}.txt v(stop1) v(stop2) v(stop3)
  destroy all
end
.endc
.end
