tia characterisation: signal and dummy tia from the bias block, the post-amp as load
.include {header}
.include {netlist}

vdd vdd 0 {vdd}

xbias vdd 0 ib_tia_s ib_tia_d ib_pa ib_cmp_l ib_cmp_h iref_l iref_h vcm_pa vcm_cmp ib_alc arm bias
vib_cmp_l ib_cmp_l 0 0.5
vib_cmp_h ib_cmp_h 0 0.5
viref_l iref_l 0 0.5
viref_h iref_h 0 0.5
vib_alc ib_alc 0 0.5
xcvcm_pa vcm_pa 0 cap_cmim w=40u l=40u
xcvcm_cmp vcm_cmp 0 cap_cmim w=58u l=58u

* photodiode
iph 0 pd dc 0 ac 1 pwl(0 0 1n 0)
cpd pd 0 2p
rpd pd in 20

xtia in out in vdd 0 ib_tia_s tia
xdummy dummy_in dummy_out dummy_in vdd 0 ib_tia_d tia
xcdummy dummy_in 0 cap_cmim w=36.5u l=36.5u
cw_out out 0 15f
cw_dummy_out dummy_out 0 15f

* next stage, with both comparator networks as its load
xpostamp dummy_out out pa_outp pa_outn vdd 0 ib_pa vcm_pa vdd 0 postamp
cpa_outp pa_outp 0 330f
cpa_outn pa_outn 0 330f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* static transfer, input node and output against photocurrent
dc iph -100u 40u 1u
wrdata tia_dc_low.txt v(in) v(out)
dc iph 40u 1m 10u
wrdata tia_dc_mid.txt v(in) v(out)
dc iph 1m 12m 100u
wrdata tia_dc_high.txt v(in) v(out)

* small signal, photocurrent to the output and to the input node
ac dec 40 1meg 10g
wrdata tia_ac.txt v(out) v(in) v(dummy_out) v(xpostamp.gp)-v(xpostamp.gn)

* overload recovery, echoes as in the walk bench
save v(in) v(out)
foreach amplitude 0.3m 1m 10m
  alter @iph[pwl] = [ 0 0 5n 0 6.5n $amplitude 8n $amplitude 9.5n 0 ]
  tran 10p 30n 0 10p
  wrdata tia_echo_{$amplitude}.txt v(in) v(out)
  destroy all
end
.endc
.end
