tia block testbench

vsupply vdd 0 {vdd}

* bias as in the channel; outputs the bench does not use held at their loads' levels
xbias vdd 0 ibias ibias_d ib_pa ib_cmp_l ib_cmp_h iref_l iref_h vcm_pa vcm_cmp ib_alc arm bias
vibias_d ibias_d 0 {vdd-0.5}
vib_pa ib_pa 0 0.5
vib_cmp_l ib_cmp_l 0 0.5
vib_cmp_h ib_cmp_h 0 0.5
viref_l iref_l 0 0.5
viref_h iref_h 0 0.5
vib_alc ib_alc 0 0.5
xcvcm_pa vcm_pa 0 cap_cmim w=40u l=40u
xcvcm_cmp vcm_cmp 0 cap_cmim w=58u l=58u

* photodiode
iphoto 0 pd dc 0 ac 0 pwl(0 0 2n 0 3.5n 10m 5n 10m 6.5n 0)
cphoto pd 0 2p
rphoto pd in 20

* tian probe at the loop break
vprobe fb in dc 0 ac 0
iprobe 0 in dc 0 ac 0

* post-amp coupling plate and input
cload out 0 0.25p

xdut in out fb vdd 0 ibias tia

.control
set num_threads=1

* operating point
op
let tia_in_dc_v = v(in)
let tia_out_dc_v = v(out)
let tia_idd_ma = -i(vsupply)*1e3
let tia_clamp_rest_na = @n.xdut.xclamp.nsg13_lv_pmos[ids]*1e9
echo "tia_in_dc_v = $&tia_in_dc_v"
echo "tia_out_dc_v = $&tia_out_dc_v"
echo "tia_idd_ma = $&tia_idd_ma"
echo "tia_clamp_rest_na = $&tia_clamp_rest_na"
print v(xdut.mid) v(xdut.cg) v(xdut.gk)

* closed-loop transimpedance
alter @iphoto[acmag] = 1
ac dec 40 100k 10g
meas ac zt_mid find vm(out) at=1meg
let zt_corner = zt_mid/sqrt(2)
meas ac bw when vm(out)=zt_corner fall=1
let tia_zt_kohm = zt_mid/1e3
let tia_bw_mhz = bw/1e6
echo "tia_zt_kohm = $&tia_zt_kohm"
echo "tia_bw_mhz = $&tia_bw_mhz"
alter @iphoto[acmag] = 0

* loop gain, voltage injection
alter @vprobe[acmag] = 1
ac dec 40 100k 10g
let tv = -v(fb)/v(in)
alter @vprobe[acmag] = 0

* loop gain, current injection
alter @iprobe[acmag] = 1
ac dec 40 100k 10g
let ti = -i(vprobe)/(1 + i(vprobe))
alter @iprobe[acmag] = 0

* the two ratios combined give the loop gain with the loading of both sides
let t = (ac2.tv*ti - 1)/(ac2.tv + ti + 2)
let t_db = db(t)
let t_deg = 180/pi*cph(t)
meas ac tia_loop_gain_db find t_db at=1meg
meas ac crossover when t_db=0 fall=1
meas ac crossover_deg find t_deg at=crossover
let tia_pm_deg = 180 + crossover_deg
let tia_crossover_mhz = crossover/1e6
echo "tia_pm_deg = $&tia_pm_deg"
echo "tia_crossover_mhz = $&tia_crossover_mhz"

* noise to 1 GHz
noise v(out) iphoto dec 40 1meg 1g
let tia_noise_na = onoise_total/ac1.zt_mid*1e9
echo "tia_noise_na = $&tia_noise_na"

* 10 mA echo
tran 5p 60n
meas tran tia_clamp_peak_v max v(in)
meas tran tia_out_min_v min v(out)
meas tran out_after_echo max v(out) from=6.5n to=60n
let tia_out_overshoot_mv = (out_after_echo - op1.tia_out_dc_v)*1e3
echo "tia_out_overshoot_mv = $&tia_out_overshoot_mv"
.endc
.end
