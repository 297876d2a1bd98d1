tokstop ac: transimpedance, bandwidth, tia and ambient loop gains and dac thresholds
.include $ROOT/benches/channel.inc
* 1 pS from every node to ground: with most dac bits off the operating point is near singular
.option rshunt=1e12

vdd vdd 0 {vdd}
iph 0 pd dc 0 ac 1

* tia loop, broken at its feedback pin for tian's method, biased and loaded as in the channel
iph_loop 0 pd_loop dc 0
cpd_loop pd_loop 0 2p
rpd_loop pd_loop in_loop 20
vprobe fb_loop in_loop dc 0 ac 0
iprobe 0 in_loop dc 0 ac 0
xtia_loop in_loop out_loop fb_loop vdd 0 ib_loop tia
xdummy_loop dummy_loop ref_loop dummy_loop vdd 0 ib_loop_d tia
xcdummy_loop dummy_loop 0 cap_cmim w=36.5u l=36.5u
cw_loop out_loop 0 15f
cw_ref_loop ref_loop 0 15f
xpa_loop ref_loop out_loop pa_loop_p pa_loop_n vdd 0 ib_loop_pa cm_loop vdd 0 postamp
cpa_loop_p pa_loop_p 0 220f
cpa_loop_n pa_loop_n 0 220f
xbias_loop vdd 0 ib_loop ib_loop_d ib_loop_pa cmpl_loop cmph_loop refl_loop refh_loop cm_loop vcmcmp_loop alc_loop arm_loop bias
xccm_loop cm_loop 0 cap_cmim w=40u l=40u
xcvcmcmp_loop vcmcmp_loop 0 cap_cmim w=58u l=58u

* bias outputs the loop copy does not use, held at their loads' levels
vcmpl_loop cmpl_loop 0 0.5
vcmph_loop cmph_loop 0 0.5
vrefl_loop refl_loop 0 0.5
vrefh_loop refh_loop 0 0.5
valc_loop alc_loop 0 0.5

* ambient loop under 100 uA of background, broken at its sensing gate
ibg_alc 0 pd_alc dc 100u
cpd_alc pd_alc 0 2p
rpd_alc pd_alc in_alc 20
xtia_alc in_alc out_alc in_alc vdd 0 ib_alc_tia tia
xdummy_alc dummy_alc ref_alc dummy_alc vdd 0 ib_alc_dummy tia
xcdummy_alc dummy_alc 0 cap_cmim w=36.5u l=36.5u
cw_out_alc out_alc 0 25f
cw_ref_alc ref_alc 0 25f
cw_in_alc in_alc 0 10f
* post-amp couplings, open at the loop's crossover
ccp_alc out_alc 0 2p
ccn_alc ref_alc 0 2p
vprobe_alc sense_alc out_alc dc 0 ac 0
xalc_loop sense_alc ref_alc in_alc alc ib_alc_loop vdd 0 alc
xbias_alc vdd 0 ib_alc_tia ib_alc_dummy ib_alc_pa cmpl_alc cmph_alc refl_alc refh_alc cm_alc vcmcmp_alc ib_alc_loop arm_alc bias
xcvcmcmp_alc vcmcmp_alc 0 cap_cmim w=58u l=58u
xccm_alc cm_alc 0 cap_cmim w=40u l=40u
vpa_alc ib_alc_pa 0 0.5
vcmpl_alc cmpl_alc 0 0.5
vcmph_alc cmph_alc 0 0.5
vrefl_alc refl_alc 0 0.5
vrefh_alc refh_alc 0 0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* thresholds at the one-bit codes and the nominal codes
foreach code 01 02 04 08 16 32
  alterparam code_l = $code
  alterparam code_u = $code
  reset
  op
  let vth_low = (v(xdut.cmp_low_n) - v(xdut.cmp_low_p)) * 1e3
  let vth_high = (v(xdut.cmp_high_n) - v(xdut.cmp_high_p)) * 1e3
  echo "vth_low_c{$code}_mv = $&vth_low"
  echo "vth_high_c{$code}_mv = $&vth_high"
  destroy all
end
alterparam code_l = 28
alterparam code_u = 50
reset
op
let vth_low_mv = (v(xdut.cmp_low_n) - v(xdut.cmp_low_p)) * 1e3
let vth_high_mv = (v(xdut.cmp_high_n) - v(xdut.cmp_high_p)) * 1e3
echo "vth_low_c28_mv = $&vth_low_mv"
echo "vth_high_c50_mv = $&vth_high_mv"
print vth_low_mv vth_high_mv

* channel response at the low comparator input
ac dec 40 100k 3g
let zt = vm(xdut.cmp_low_p, xdut.cmp_low_n)
meas ac zt_mid find zt at=20meg
wrdata zt_curve.txt zt
let transimpedance_kohm = zt_mid / 1e3
let zt_corner = zt_mid / sqrt(2)
meas ac bandwidth when zt=zt_corner fall=1 from=20meg
let bandwidth_mhz = bandwidth / 1e6
print transimpedance_kohm bandwidth_mhz

* tia loop gain: voltage then current injection
alter @iph[acmag] = 0
alter @vprobe[acmag] = 1
ac dec 40 100k 10g
let tv = -v(fb_loop) / v(in_loop)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 100k 10g
let ti = -i(vprobe) / (1 + i(vprobe))
let loop = (ac2.tv * ti - 1) / (ac2.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac loop_gain_db find loop_db at=1meg
meas ac crossover when loop_db=0 fall=1
meas ac crossover_deg find loop_deg at=crossover
let phase_margin_deg = 180 + crossover_deg
print loop_gain_db phase_margin_deg

* ambient loop gain, voltage injection into a gate
alter @iprobe[acmag] = 0
alter @vprobe_alc[acmag] = 1
ac dec 20 100 1meg
let alc_loop = -v(out_alc) / v(sense_alc)
let alc_loop_db = db(alc_loop)
let alc_loop_deg = 180 / pi * cph(alc_loop)
meas ac alc_crossover when alc_loop_db=0 fall=1
meas ac alc_crossover_deg find alc_loop_deg at=alc_crossover
let alc_crossover_khz = alc_crossover / 1e3
let alc_phase_margin_deg = 180 + alc_crossover_deg
print alc_crossover_khz alc_phase_margin_deg
.endc
.end
