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
ac dec 20 1meg 100meg
let zt = vm(xdut.cmp_low_p, xdut.cmp_low_n)
meas ac zt_mid find zt at=20meg
set midband = $&zt_mid

noise v(xdut.cmp_low_p, xdut.cmp_low_n) ibg dec 20 1k 1g
setplot noise2
let background_noise_na = onoise_total / $midband * 1e9
print background_noise_na
.endc
.end
