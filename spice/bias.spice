.subckt bias vdd vss ib_tia_s ib_tia_d ib_pa ib_cmp_l ib_cmp_h iref_l iref_h vcm_pa vcm_cmp ib_alc arm

* beta multiplier core
* wide, near weak inversion
xmcore ng ng vss vss sg13_lv_nmos w=10u l=1u m=2
* eight times the diode, sets delta vgs
xmwide pg ng ns vss sg13_lv_nmos w=10u l=1u m=16
* 20 ua at tt
xrcore ns vss vss rppd w=1u l=17.6u b=0
* 20 units of 1 ua
xmpd pg pg vdd vdd sg13_lv_pmos w=2u l=2u m=20
* matches the diode
xmpm ng pg vdd vdd sg13_lv_pmos w=2u l=2u m=20

* start-up
* 90 um of channel in the stack, at most 0.35% of the core
xmpulltop pullhi vgate vdd vdd sg13_lv_pmos w=0.15u l=30u
* weak pull-up stack
xmpullmid pulllo vgate pullhi vdd sg13_lv_pmos w=0.15u l=30u
* weak pull-up stack
xmpulllo su vgate pulllo vdd sg13_lv_pmos w=0.15u l=30u
* narrow and long, so its current at zero vcas stays under the pull-up when hot
xmsense su vcas vss vss sg13_lv_nmos w=0.5u l=4u
* pulls the pmos gates down while su is high
xmsu pg su vss vss sg13_lv_nmos w=1u l=0.5u

* power-up guard
* the high comparator trips while its threshold builds, and an armed hold would then latch the
* networks open, so arm rises only about 1 us after the core starts, with that threshold over 90% built
* a quarter of a dac reference unit, so the guard follows the current that builds the thresholds
xmguard guard refe vdd vdd sg13_lv_pmos w=1u l=8u
* empties the guard capacitor while the start-up branch is active
xmguardclear guard su vss vss sg13_lv_nmos w=0.5u l=0.13u
* 0.4 pf
xcguard guard vss cap_cmim w=16.3u l=16.3u
* long, so the slow guard ramp draws little crossing current
xmguardn guard_b guard vss vss sg13_lv_nmos w=0.3u l=1u
* long, so the slow guard ramp draws little crossing current
xmguardp guard_b guard vdd vdd sg13_lv_pmos w=0.6u l=1u
* minimum, drives one gate of the hold
xmarmn arm guard_b vss vss sg13_lv_nmos w=0.5u l=0.13u
* minimum, drives one gate of the hold
xmarmp arm guard_b vdd vdd sg13_lv_pmos w=1u l=0.13u

* tia sinks
* 20 ua for the cascode gate
xmcasref vcas pg vdd vdd sg13_lv_pmos w=2u l=2u m=20
* replica of the cascodes
xmcasup vcas vcas vlow vss sg13_lv_nmos w=10u l=1u
* core copy, sets the sink drains at vgs
xmcaslo vlow vlow vss vss sg13_lv_nmos w=10u l=1u m=2
* core copy, 20 ua
xmtias sinks ng vss vss sg13_lv_nmos w=10u l=1u m=2
* holds the sink drain at the diode vgs
xmcass ib_tia_s vcas sinks vss sg13_lv_nmos w=10u l=1u
* core copy, 20 ua
xmtiad sinkd ng vss vss sg13_lv_nmos w=10u l=1u m=2
* holds the sink drain at the diode vgs
xmcasd ib_tia_d vcas sinkd vss sg13_lv_nmos w=10u l=1u

* ambient loop sink
* a tenth of a core finger, 0.7 ua at tt
xmalc ib_alc ng vss vss sg13_lv_nmos w=1u l=1u

* sourced currents
* 14 ua ptat, most of the post-amp's 20 ua
xmpa ib_pa pg vdd vdd sg13_lv_pmos w=2u l=2u m=14
* 20 ua
xmcmpl ib_cmp_l pg vdd vdd sg13_lv_pmos w=2u l=2u m=20
* 20 ua
xmcmph ib_cmp_h pg vdd vdd sg13_lv_pmos w=2u l=2u m=20

* dac reference
* refx sits at the vgs of xmvgs plus a ptat drop whose slopes cancel, so iref times r_b
* follows only the ratio of r_b to xrref
* one core unit, 1 ua ptat
xmfeed refd pg vdd vdd sg13_lv_pmos w=2u l=2u m=1
* wide, deep weak inversion for a steep falling vgs
xmvgs refd refx refs vss sg13_lv_nmos w=40u l=2u
* ptat drop, sets the balance of the two slopes
xrptat refs vss vss rppd w=0.5u l=380u b=0
* follower, carries the reference current
xmfollow refe refd refx vss sg13_lv_nmos w=10u l=1u
* 5 ua at tt, same width as r_b
xrref refx vss vss rppd w=0.5u l=124u b=0
* five long units, 32 um2 each for matching
xmrefd refe refe vdd vdd sg13_lv_pmos w=4u l=8u m=5
* one unit, 1 ua
xmrefl iref_l refe vdd vdd sg13_lv_pmos w=4u l=8u m=1
* four units, 4 ua
xmrefh iref_h refe vdd vdd sg13_lv_pmos w=4u l=8u m=4

* post-amp bias law
* the ptat core alone leaves the post-amp short of swing when cold and of gain when hot, so over a quarter
* of its current comes from a copy of the dac reference, and part of the core's excess over that copy
* is added when hot
* two reference units, 2 ua
xmcfeed cdn refe vdd vdd sg13_lv_pmos w=4u l=8u m=2
* long, 2 ua
xmcdn cdn cdn vss vss sg13_lv_nmos w=2u l=4u m=2
* five times the diode, 11 ua
xmcsink cp cdn vss vss sg13_lv_nmos w=2u l=4u m=10
* core unit size, so its copies match the core's
xmcp cp cp vdd vdd sg13_lv_pmos w=2u l=2u m=10
* 5.7 ua from the reference
xmpac ib_pa cp vdd vdd sg13_lv_pmos w=2u l=2u m=5
* two core fingers, 27 ua at its high vds
xmexcp rh ng vss vss sg13_lv_nmos w=10u l=1u m=2
* 27 ua from the reference, equal to the core copy at 27 c
xmexcc rh cp vdd vdd sg13_lv_pmos w=2u l=2u m=24
* takes the core copy's excess, off while the reference is larger
xmexcd rh rh vdd vdd sg13_lv_pmos w=2u l=2u m=10
* 0.7 times the excess, 3.7 ua at 85 c
xmexco ib_pa rh vdd vdd sg13_lv_pmos w=2u l=2u m=7

* common-mode references
* divider top, about 10 ua
xrtop vdd vtap vss rppd w=0.5u l=80u b=0
* replica of one follower unit
xmrep vtap vgate vgate vtap sg13_lv_pmos w=10u l=0.5u
* divider bottom
xrbot vgate vss vss rppd w=0.5u l=55u b=0
* 40 ua follower bias
xmsrcc vcm_cmp pg vdd vdd sg13_lv_pmos w=2u l=2u m=40
* four replica units, low output resistance
xmfolc vss vgate vcm_cmp vcm_cmp sg13_lv_pmos w=10u l=0.5u m=4
* 10 ua follower bias
xmsrcp vcm_pa pg vdd vdd sg13_lv_pmos w=2u l=2u m=10
* one replica unit
xmfolp vss vgate vcm_pa vcm_pa sg13_lv_pmos w=10u l=0.5u
.ends bias
