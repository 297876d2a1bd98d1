comparator characterisation: both comparators behind their threshold networks, step delays against overdrive
.include {header}
.include {netlist}

vdd vdd 0 {vdd}

* bias as in the channel, the front-end outputs parked at their load levels
xbias vdd 0 ib_tia_s ib_tia_d ib_pa ib_cmp_l ib_cmp_h iref_l iref_h vcm_pa vcm_cmp ib_alc arm bias
vib_tia_s ib_tia_s 0 {vdd-0.5}
vib_tia_d ib_tia_d 0 {vdd-0.5}
vib_alc ib_alc 0 0.5
vib_pa ib_pa 0 0.5
xcvcm_pa vcm_pa 0 cap_cmim w=40u l=40u
xcvcm_cmp vcm_cmp 0 cap_cmim w=58u l=58u

* codes 28 and 50
vone one 0 {vdd}
vzero zero 0 0

* steps at the post-amp side, and the same steps times the coupling gain at the r_b far ends so the
* comparator input holds flat through the 3 mhz high-pass
vstep step 0 dc 0 ac 1 pwl(0 0 1n 0)
vpost post 0 0.75
esp sp post step 0 0.5
esn sn post step 0 -0.5
vfardc fardc 0 0
efar far fardc step 0 1
erbp rbp vcm_cmp far 0 0.5
erbn rbn vcm_cmp far 0 -0.5

xdac_low sp sn cmp_low_p cmp_low_n rbp rbn zero one one one zero zero iref_l vdd 0 vdd 0 threshold_dac
xdac_high sp sn cmp_high_p cmp_high_n rbp rbn one one zero zero one zero iref_h vdd 0 vdd 0 threshold_dac
xcmp_low cmp_low_p cmp_low_n stop1 stop3 vdd 0 ib_cmp_l comparator
xcmp_high cmp_high_p cmp_high_n stop2 stop2_b vdd 0 ib_cmp_h comparator

* tdc inputs
cl1 stop1 0 50f
cl2 stop2 0 50f
cl3 stop3 0 50f
xtdc1 tdc1 stop1 vdd 0 sg13g2_inv_1
xtdc2 tdc2 stop2 vdd 0 sg13g2_inv_1
xtdc3 tdc3 stop3 vdd 0 sg13g2_inv_1
cw_stop1 stop1 0 10f
cw_stop2 stop2 0 10f
cw_stop3 stop3 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* rest and coupling gain
op
let low_rest = v(cmp_low_p) - v(cmp_low_n)
let high_rest = v(cmp_high_p) - v(cmp_high_n)
wrdata comparator_rest.txt low_rest high_rest
set lowrest = $&low_rest
set highrest = $&high_rest
let halfvdd = v(vdd)/2
set halfv = $&halfvdd
ac lin 1 100meg 100meg
let coupling = real(v(cmp_low_p) - v(cmp_low_n))
set gainv = $&coupling
alter @efar[gain] = $gainv

* static laws of every stage, far ends swept with the input side at rest
dc vfardc -0.8 1.2 1m
wrdata comparator_dc_low.txt v(cmp_low_p)-v(cmp_low_n) v(xcmp_low.a1p)-v(xcmp_low.a1n) v(xcmp_low.a2p)-v(xcmp_low.a2n) v(xcmp_low.o3p) v(xcmp_low.o3n) v(xcmp_low.i4p) v(xcmp_low.i4n) v(stop1) v(stop3)
wrdata comparator_dc_high.txt v(cmp_high_p)-v(cmp_high_n) v(xcmp_high.a1p)-v(xcmp_high.a1n) v(xcmp_high.a2p)-v(xcmp_high.a2n) v(xcmp_high.o3p) v(xcmp_high.o3n) v(xcmp_high.i4p) v(xcmp_high.i4n) v(stop2) v(stop2_b)
meas dc low_trip when v(stop1)=$halfv cross=1
meas dc high_trip when v(stop2)=$halfv cross=1
set lowtrip = $&low_trip
set hightrip = $&high_trip

* fine sweeps through each trip, where the later stages switch within a millivolt
let fine_from = $lowtrip - 5m
let fine_to = $lowtrip + 5m
dc vfardc $&fine_from $&fine_to 10u
wrdata comparator_fine_low.txt v(cmp_low_p)-v(cmp_low_n) v(xcmp_low.a1p)-v(xcmp_low.a1n) v(xcmp_low.a2p)-v(xcmp_low.a2n) v(xcmp_low.o3p) v(xcmp_low.o3n) v(xcmp_low.i4p) v(xcmp_low.i4n) v(stop1) v(stop3)
let fine_from = $hightrip - 5m
let fine_to = $hightrip + 5m
dc vfardc $&fine_from $&fine_to 10u
wrdata comparator_fine_high.txt v(cmp_high_p)-v(cmp_high_n) v(xcmp_high.a1p)-v(xcmp_high.a1n) v(xcmp_high.a2p)-v(xcmp_high.a2n) v(xcmp_high.o3p) v(xcmp_high.o3n) v(xcmp_high.i4p) v(xcmp_high.i4n) v(stop2) v(stop2_b)

* ramps from rest through the trip to a peak and back, as an echo reaches the comparator; each its own run
save v(cmp_low_p) v(cmp_low_n) v(cmp_high_p) v(cmp_high_n) v(stop1) v(stop2) v(stop3) v(stop2_b)
{ramps}.endc
.end
