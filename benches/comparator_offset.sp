comparator_offset: one comparator behind its threshold network, dc sweep of the differential at the r_b far ends

vdd vdd 0 {vdd}

* bias as in the channel, its other outputs parked at their load levels
xbias vdd 0 tias tiad pa ibias cmph refl refh vcmpa vcm ialc arm bias
vtias tias 0 {vdd-0.5}
vtiad tiad 0 {vdd-0.5}
vpa pa 0 0.5
vcmph cmph 0 0.5
vialc ialc 0 0.5
vrefl refl 0 0.5
vrefh refh 0 0.5
.nodeset v(xbias.ng)=0.35 v(xbias.pg)=0.7

* post-amp outputs at rest, 1 kohm source resistance
vpost post 0 0.85
rpostp post postp 1k
rpostn post postn 1k

* differential at the r_b far ends around the bias common mode
vdiff diff 0 0
erbp rbp vcm diff 0 0.5
erbn rbn vcm diff 0 -0.5

* coupling and r_b of threshold_dac, r_b as one resistor of the same value
xcp postp inp cap_cmim w=34u l=34u
xcn postn inn cap_cmim w=34u l=34u
xrp inp rbp 0 rppd w=0.5u l=49.25u b=0
xrn inn rbn 0 rppd w=0.5u l=49.25u b=0

xdut inp inn out outb vdd 0 ibias comparator

* tdc input on both outputs, as stop1 and stop3
cout out 0 50f
coutb outb 0 50f
xload load out vdd 0 sg13g2_inv_1
xloadb loadb outb vdd 0 sg13g2_inv_1

.include $ROOT/spice/bias.spice

.control
set num_threads=1
op
let half = v(vdd)/2
set halfv = $&half
dc vdiff -25m 25m 0.05m
meas dc trip when v(out)=$halfv rise=1
let offset_mv = trip*1e3
print offset_mv
.endc
.end
