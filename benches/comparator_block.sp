comparator_block: threshold_dac and comparator in the low configuration

.param vcm=0.75 vin=0.85

vdd vdd 0 {vdd}
vddc vddc vdd 0
vddd vddd vdd 0

* code 28
vb5 b5 0 0
vb4 b4 0 {vdd}
vb3 b3 0 {vdd}
vb2 b2 0 {vdd}
vb1 b1 0 0
vb0 b0 0 0

* bias as in the channel; outputs the bench does not use held at their loads' levels
xbias vdd 0 ib_tia_s ib_tia_d ib_pa ibias ib_cmp_h iref iref_h vcm_pa vcm_cmp ib_alc arm bias
vib_tia_s ib_tia_s 0 {vdd-0.5}
vib_tia_d ib_tia_d 0 {vdd-0.5}
vib_pa ib_pa 0 0.5
vib_cmp_h ib_cmp_h 0 0.5
viref_h iref_h 0 0.5
vib_alc ib_alc 0 0.5
xcvcm_pa vcm_pa 0 cap_cmim w=40u l=40u
xcvcm_cmp vcm_cmp 0 cap_cmim w=58u l=58u

* differential at the far ends of r_b
vx vx 0 0
vcmr cmr 0 {vcm}
erbp rbp cmr vx 0 0.5
erbn rbn cmr vx 0 -0.5

* post-amp outputs, 1 kohm source resistance
vd vd 0 dc 0 ac 1 pwl(0 0 1n 0)
vcmi cmi 0 {vin}
esp sp cmi vd 0 0.5
esn sn cmi vd 0 -0.5
rsp sp inp 1k
rsn sn inn 1k

xdac inp inn outp outn rbp rbn b5 b4 b3 b2 b1 b0 iref vddd 0 vddd 0 threshold_dac
vsp outp cinp 0
vsn outn cinn 0
xdut cinp cinn out outb vddc 0 ibias comparator

* tdc input load
cout out 0 50f
coutb outb 0 50f
xload outload out vdd 0 sg13g2_inv_1
xloadb outbload outb vdd 0 sg13g2_inv_1

.control
set num_threads=1

op
let vddv = v(vdd)
let half = vddv/2
set halfv = $&half
set vddset = $&vddv
let cmp_idd_ma = -i(vddc)*1e3
let dac_idd_ua = -i(vddd)*1e6
let dac_vth_mv = (v(outn)-v(outp))*1e3
let cmp_incm_v = (v(outp)+v(outn))/2
print cmp_idd_ma dac_idd_ua dac_vth_mv cmp_incm_v

* coupling gain, corner and input capacitance
ac dec 40 10k 1g
let hmag = mag(v(outp)-v(outn))
meas ac coupling_gain find hmag at=100e6
let hcut = coupling_gain/sqrt(2)
meas ac hp_corner_hz when hmag=$&hcut cross=1
let cinv = imag(i(vsp)/v(cinp))/(2*pi*frequency)
meas ac cin find cinv at=100e6
let hp_corner_mhz = hp_corner_hz/1e6
let cmp_cin_ff = cin*1e15
print coupling_gain hp_corner_mhz cmp_cin_ff
set gainv = $&coupling_gain
let tau = 1/(2*pi*hp_corner_hz)
set tauv = $&tau

* dc threshold at the nominal code
dc vx 0.04 0.075 0.05m
meas dc trip28 when v(out)=$halfv cross=1
let vth28_mv = trip28*1e3
print vth28_mv
let dac_error28_mv = vth28_mv - 56
print dac_error28_mv
set tripv = $&trip28

* one-bit codes, dac alone
alter vb4 dc=0
alter vb3 dc=0
alter vb2 dc=0
alter vb0 dc=$vddset
op
let vth1_mv = (v(outn)-v(outp))*1e3
print vth1_mv
alter vb0 dc=0
alter vb1 dc=$vddset
op
let vth2_mv = (v(outn)-v(outp))*1e3
print vth2_mv
alter vb1 dc=0
alter vb2 dc=$vddset
op
let vth4_mv = (v(outn)-v(outp))*1e3
print vth4_mv
alter vb2 dc=0
alter vb3 dc=$vddset
op
let vth8_mv = (v(outn)-v(outp))*1e3
print vth8_mv
alter vb3 dc=0
alter vb4 dc=$vddset
op
let vth16_mv = (v(outn)-v(outp))*1e3
print vth16_mv
alter vb4 dc=0
alter vb5 dc=$vddset
op
let vth32_mv = (v(outn)-v(outp))*1e3
print vth32_mv

* trip at code 0
alter vb5 dc=0
dc vx -0.01 0.01 0.02m
meas dc trip0 when v(out)=$halfv cross=1
let offset_code0_mv = trip0*1e3
print offset_code0_mv

* back to code 28
alter vb5 dc=0
alter vb4 dc=$vddset
alter vb3 dc=$vddset
alter vb2 dc=$vddset

* delay steps
* the input rises through the trip by the overdrive, returns above it by vth and falls through it by the
* same overdrive, so out and outb switch from equal conditions. The source also ramps by the integral of
* the wanted step over tau, which cancels the high-pass droop.

* 5 mV overdrive
let y1 = ($tripv + 5e-3)/$gainv
let y2 = 2*$tripv/$gainv
let y3 = ($tripv - 5e-3)/$gainv
let p1 = y1 + y1*3e-9/$tauv
let p2 = y2 + y1*3e-9/$tauv
let p3 = y2 + (y1*3e-9 + y2*2e-9)/$tauv
let p4 = y3 + (y1*3e-9 + y2*2e-9)/$tauv
let p5 = y3 + (y1*3e-9 + y2*2e-9 + y3*4e-9)/$tauv
alter @vd[pwl] = [ 0 0 1n 0 1.1n $&y1 4n $&p1 4.1n $&p2 6n $&p3 6.1n $&p4 10n $&p5 ]
tran 10p 10n
meas tran tout_rise when v(out)=$halfv rise=1
meas tran toutb_fall when v(outb)=$halfv fall=1
meas tran toutb_rise when v(outb)=$halfv rise=1
let cmp_delay_5mv_ps = (tout_rise - 1.05e-9)*1e12
let cmp_delay_b_5mv_ps = (toutb_rise - 6.05e-9)*1e12
let path_skew_5mv_ps = cmp_delay_b_5mv_ps - cmp_delay_5mv_ps
let edge_skew_5mv_ps = (toutb_fall - tout_rise)*1e12
print cmp_delay_5mv_ps cmp_delay_b_5mv_ps path_skew_5mv_ps edge_skew_5mv_ps

* 20 mV overdrive
let y1 = ($tripv + 20e-3)/$gainv
let y2 = 2*$tripv/$gainv
let y3 = ($tripv - 20e-3)/$gainv
let p1 = y1 + y1*3e-9/$tauv
let p2 = y2 + y1*3e-9/$tauv
let p3 = y2 + (y1*3e-9 + y2*2e-9)/$tauv
let p4 = y3 + (y1*3e-9 + y2*2e-9)/$tauv
let p5 = y3 + (y1*3e-9 + y2*2e-9 + y3*4e-9)/$tauv
alter @vd[pwl] = [ 0 0 1n 0 1.1n $&y1 4n $&p1 4.1n $&p2 6n $&p3 6.1n $&p4 10n $&p5 ]
tran 10p 10n
meas tran tout_rise when v(out)=$halfv rise=1
meas tran toutb_fall when v(outb)=$halfv fall=1
meas tran toutb_rise when v(outb)=$halfv rise=1
let cmp_delay_20mv_ps = (tout_rise - 1.05e-9)*1e12
let cmp_delay_b_20mv_ps = (toutb_rise - 6.05e-9)*1e12
let path_skew_20mv_ps = cmp_delay_b_20mv_ps - cmp_delay_20mv_ps
let edge_skew_20mv_ps = (toutb_fall - tout_rise)*1e12
print cmp_delay_20mv_ps cmp_delay_b_20mv_ps path_skew_20mv_ps edge_skew_20mv_ps

* 200 mV overdrive
let y1 = ($tripv + 200e-3)/$gainv
let y2 = 2*$tripv/$gainv
let y3 = ($tripv - 200e-3)/$gainv
let p1 = y1 + y1*3e-9/$tauv
let p2 = y2 + y1*3e-9/$tauv
let p3 = y2 + (y1*3e-9 + y2*2e-9)/$tauv
let p4 = y3 + (y1*3e-9 + y2*2e-9)/$tauv
let p5 = y3 + (y1*3e-9 + y2*2e-9 + y3*4e-9)/$tauv
alter @vd[pwl] = [ 0 0 1n 0 1.1n $&y1 4n $&p1 4.1n $&p2 6n $&p3 6.1n $&p4 10n $&p5 ]
tran 10p 10n
meas tran tout_rise when v(out)=$halfv rise=1
meas tran toutb_fall when v(outb)=$halfv fall=1
meas tran toutb_rise when v(outb)=$halfv rise=1
let cmp_delay_200mv_ps = (tout_rise - 1.05e-9)*1e12
let cmp_delay_b_200mv_ps = (toutb_rise - 6.05e-9)*1e12
let path_skew_200mv_ps = cmp_delay_b_200mv_ps - cmp_delay_200mv_ps
let edge_skew_200mv_ps = (toutb_fall - tout_rise)*1e12
print cmp_delay_200mv_ps cmp_delay_b_200mv_ps path_skew_200mv_ps edge_skew_200mv_ps
.endc

.end
