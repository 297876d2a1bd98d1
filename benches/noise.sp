tokstop noise: output noise at the low comparator input over the midband transimpedance
.include $ROOT/benches/channel.inc

vdd vdd 0 {vdd}
iph 0 pd dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1meg 100meg
let zt = vm(xdut.cmp_low_p, xdut.cmp_low_n)
meas ac zt_mid find zt at=20meg
set midband = $&zt_mid

noise v(xdut.cmp_low_p, xdut.cmp_low_n) iph dec 20 1k 1g
setplot noise1
let input_density = onoise_spectrum / $midband
wrdata noise_density.txt input_density

setplot noise2
let input_noise_na = onoise_total / $midband * 1e9
print onoise_total input_noise_na
.endc
.end
