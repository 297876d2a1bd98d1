.subckt tokstop iin ret code_l5 code_l4 code_l3 code_l2 code_l1 code_l0 code_u5 code_u4 code_u3 code_u2 code_u1 code_u0
+ alc stop1 stop2 stop3 vdd vss

* front end
xtia iin tia_out iin vdd vss ib_tia_s tia
xdummy dummy_in dummy_out dummy_in vdd vss ib_tia_d tia
* 2 pF to the detector return, so a return bump reaches both tias alike
xcdummy dummy_in ret cap_cmim w=36.5u l=36.5u

* ambient light cancellation
xalc tia_out dummy_out iin alc ib_alc vdd vss alc

* post-amplifier, signal tia on the inverting side so outp rises with current
xpostamp dummy_out tia_out pa_outp pa_outn vdd vss ib_pa vcm_pa track hold postamp

* thresholds and comparators
xdac_low pa_outp pa_outn cmp_low_p cmp_low_n vcm_cmp vcm_cmp code_l5 code_l4 code_l3 code_l2 code_l1 code_l0
+ iref_l track hold vdd vss threshold_dac
xdac_high pa_outp pa_outn cmp_high_p cmp_high_n vcm_cmp vcm_cmp code_u5 code_u4 code_u3 code_u2 code_u1 code_u0
+ iref_h track hold vdd vss threshold_dac
xcmp_low cmp_low_p cmp_low_n stop1 stop3 vdd vss ib_cmp_l comparator
xcmp_high cmp_high_p cmp_high_n stop2 stop2_b vdd vss ib_cmp_h comparator

* baseline hold while stop2 is high
xhold stop2_b track hold arm vdd vss hold

* bias and reference decoupling
xbias vdd vss ib_tia_s ib_tia_d ib_pa ib_cmp_l ib_cmp_h iref_l iref_h vcm_pa vcm_cmp ib_alc arm bias
* 2.4 pF, holds the post-amp common mode
xcvcm_pa vcm_pa vss cap_cmim w=40u l=40u
* 5 pF, takes the dac currents' edges
xcvcm_cmp vcm_cmp vss cap_cmim w=58u l=58u

* estimated wire loads, about 0.15 fF/um
cw_tia_out tia_out vss 15f
cw_dummy_out dummy_out vss 15f
cw_alc_sense tia_out vss 10f
cw_alc_ref dummy_out vss 10f
cw_alc_sink iin vss 10f
cw_pa_outp pa_outp vss 30f
cw_pa_outn pa_outn vss 30f
cw_vcm_cmp vcm_cmp vss 40f
cw_stop1 stop1 vss 10f
cw_stop2 stop2 vss 10f
cw_stop3 stop3 vss 10f
.ends tokstop
