* each bench adds the supply vdd and the photocurrent iph into pd
.include $ROOT/spice/tokstop.spice
.param code_l=28 code_u=50

* photodiode, returned to the detector's decoupling at ret
.param cpd=2p
cpd pd ret {cpd}
rpd pd iin 20
vret ret 0 pwl(0 0 1 0)

* ambient light cancellation on
ealc alc 0 vdd 0 1

* static codes, following the supply
ecl5 code_l5 0 vdd 0 {(floor(code_l/32)-2*floor(code_l/64))}
ecl4 code_l4 0 vdd 0 {(floor(code_l/16)-2*floor(code_l/32))}
ecl3 code_l3 0 vdd 0 {(floor(code_l/8)-2*floor(code_l/16))}
ecl2 code_l2 0 vdd 0 {(floor(code_l/4)-2*floor(code_l/8))}
ecl1 code_l1 0 vdd 0 {(floor(code_l/2)-2*floor(code_l/4))}
ecl0 code_l0 0 vdd 0 {(code_l-2*floor(code_l/2))}
ecu5 code_u5 0 vdd 0 {(floor(code_u/32)-2*floor(code_u/64))}
ecu4 code_u4 0 vdd 0 {(floor(code_u/16)-2*floor(code_u/32))}
ecu3 code_u3 0 vdd 0 {(floor(code_u/8)-2*floor(code_u/16))}
ecu2 code_u2 0 vdd 0 {(floor(code_u/4)-2*floor(code_u/8))}
ecu1 code_u1 0 vdd 0 {(floor(code_u/2)-2*floor(code_u/4))}
ecu0 code_u0 0 vdd 0 {(code_u-2*floor(code_u/2))}

xdut iin ret code_l5 code_l4 code_l3 code_l2 code_l1 code_l0 code_u5 code_u4 code_u3 code_u2 code_u1 code_u0
+ alc stop1 stop2 stop3 vdd 0 tokstop

* tdc inputs
cl1 stop1 0 50f
cl2 stop2 0 50f
cl3 stop3 0 50f
xtdc1 tdc1 stop1 vdd 0 sg13g2_inv_1
xtdc2 tdc2 stop2 vdd 0 sg13g2_inv_1
xtdc3 tdc3 stop3 vdd 0 sg13g2_inv_1
