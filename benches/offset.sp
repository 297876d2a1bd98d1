tokstop offset: dc sweep of the differential at the r_b far ends, code 0 and nominal code
.param code_l=0 code_u=0 shift_high=0

vdd vdd 0 {vdd}

* post-amp side at its rest level
vin_p inp 0 0.85
vin_n inn 0 0.85

* differential at the r_b far ends around the comparator common mode
vcm cm 0 0.75
vdiff diff 0 0
erbp_l rbp_l cm diff 0 0.5
erbn_l rbn_l cm diff 0 -0.5
vshift shift 0 {-shift_high}
erbp_h rbp_h cm diff shift 0.5
erbn_h rbn_h cm diff shift -0.5

* codes
ecl5 l5 0 vdd 0 {(floor(code_l/32)-2*floor(code_l/64))}
ecl4 l4 0 vdd 0 {(floor(code_l/16)-2*floor(code_l/32))}
ecl3 l3 0 vdd 0 {(floor(code_l/8)-2*floor(code_l/16))}
ecl2 l2 0 vdd 0 {(floor(code_l/4)-2*floor(code_l/8))}
ecl1 l1 0 vdd 0 {(floor(code_l/2)-2*floor(code_l/4))}
ecl0 l0 0 vdd 0 {(code_l-2*floor(code_l/2))}
ecu5 u5 0 vdd 0 {(floor(code_u/32)-2*floor(code_u/64))}
ecu4 u4 0 vdd 0 {(floor(code_u/16)-2*floor(code_u/32))}
ecu3 u3 0 vdd 0 {(floor(code_u/8)-2*floor(code_u/16))}
ecu2 u2 0 vdd 0 {(floor(code_u/4)-2*floor(code_u/8))}
ecu1 u1 0 vdd 0 {(floor(code_u/2)-2*floor(code_u/4))}
ecu0 u0 0 vdd 0 {(code_u-2*floor(code_u/2))}

* low and high thresholds with their comparators
iref_l 0 ref_l 1u
iref_h 0 ref_h 4u
ibias_l 0 bias_l 20u
ibias_h 0 bias_h 20u
xdac_low inp inn cmp_low_p cmp_low_n rbp_l rbn_l l5 l4 l3 l2 l1 l0 ref_l vdd 0 vdd 0 threshold_dac
xdac_high inp inn cmp_high_p cmp_high_n rbp_h rbn_h u5 u4 u3 u2 u1 u0 ref_h vdd 0 vdd 0 threshold_dac
xcmp_low cmp_low_p cmp_low_n out_l outb_l vdd 0 bias_l comparator
xcmp_high cmp_high_p cmp_high_n out_h outb_h vdd 0 bias_h comparator

* tdc loads
cl_l out_l 0 50f
cl_h out_h 0 50f
xtdc_l tdc_l out_l vdd 0 sg13g2_inv_1
xtdc_h tdc_h out_h vdd 0 sg13g2_inv_1

.control
set num_threads=1

* code 0, both comparators on one sweep
dc vdiff -30m 30m 0.1m
meas dc trip_low when v(out_l)=0.6 rise=1
meas dc trip_high when v(out_h)=0.6 rise=1
let offset_low_mv = trip_low * 1e3
let offset_high_mv = trip_high * 1e3
print offset_low_mv offset_high_mv

* nominal codes; the high side sweeps 344 mV above the low side
alterparam code_l = 28
alterparam code_u = 50
alterparam shift_high = 0.344
reset
dc vdiff 6m 106m 0.1m
meas dc trip_low_nominal when v(out_l)=0.6 rise=1
meas dc trip_high_nominal when v(out_h)=0.6 rise=1
let threshold_low_mv = trip_low_nominal * 1e3
let threshold_high_mv = (trip_high_nominal + 0.344) * 1e3
print threshold_low_mv threshold_high_mv
.endc
.end
