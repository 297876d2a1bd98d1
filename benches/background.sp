tokstop background: echoes under 100 uA of sunlight with the ambient loop on, the same weak echo in the dark, and the noise
.include $ROOT/benches/channel.inc

vdd vdd 0 {vdd}

* background, present from the operating point
.param background=100u dark=0
ibg 0 pd dc {background * (1 - dark)} ac 1

* echo train shared with measure/background.py
iph 0 pd pwl(0 0
+ 1.1u 0 1.1015u {2u * (1 - dark)} 1.103u {2u * (1 - dark)} 1.1045u 0
+ 2.1u 0 2.1015u {10m * (1 - dark)} 2.103u {10m * (1 - dark)} 2.1045u 0
+ 3.1u 0 3.1015u {2u * (1 - dark)} 3.103u {2u * (1 - dark)} 3.1045u 0)

* dark echo, as far into its run as the first weak echo into its window
iph_dark 0 pd pwl(0 0 0.1u 0 0.1015u {2u * dark} 0.103u {2u * dark} 0.1045u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* echoes under background
save v(stop1) v(stop2) v(stop3)
tran 0.2n 4u 0 0.2n
wrdata background.txt v(stop1) v(stop2) v(stop3)
destroy all

* weak echo in the dark
alterparam dark=1
reset
save v(stop1) v(stop2) v(stop3)
tran 0.2n 1u 0 0.2n
wrdata background_dark.txt v(stop1) v(stop2) v(stop3)
destroy all

* noise under background, input-referred at the midband transimpedance
alterparam dark=0
reset
save all
ac dec 50 1k 1g
let zt = vm(xdut.cmp_low_p, xdut.cmp_low_n)
meas ac zt_mid find zt at=20meg
set midband = $&zt_mid

* the source is noiseless, so the background's shot noise is added in quadrature over the channel's
* noise bandwidth, the integral of zt^2 to 1 GHz over the midband zt^2, each point standing for its
* fiftieth of a decade
let freq = real(frequency)
let cell = 10^(1/100) - 10^(-1/100)
let bandwidth = mean((zt / zt_mid)^2 * freq) * length(freq) * cell
let current = @ibg[dc]
let shot = sqrt(2 * 1.602177e-19 * current * bandwidth) * 1e9
set shot = $&shot
let noise_bandwidth_mhz = bandwidth / 1e6
let background_ua = current * 1e6
print noise_bandwidth_mhz background_ua

noise v(xdut.cmp_low_p, xdut.cmp_low_n) ibg dec 20 1k 1g
setplot noise2
let background_circuit_noise_na = onoise_total / $midband * 1e9
let background_shot_na = $shot
let background_noise_na = sqrt(background_circuit_noise_na^2 + background_shot_na^2)
print background_circuit_noise_na background_shot_na background_noise_na
.endc
.end
