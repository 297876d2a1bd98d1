tokstop bump pair: one matched 10 mV bump of each sign between vss and the detector return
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

* bumps 300 ns apart, shared with measure/bump.py
alterparam cpd = $cpd_matched
reset
alter @vret[pwl] = [ 0 0 50n 0 51.5n 10m 53n 10m 54.5n 0 350n 0 351.5n -10m 353n -10m 354.5n 0 ]
tran 0.2n 600n 0 2n
wrdata bump_pair.txt v(stop1) v(stop2) v(stop3)
.endc
.end
