.subckt tia in out fb vdd vss ibias

* load mirror
* 20 uA diode, l 0.3u for load ro
xmpd ibias ibias vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1
* 10k filter, bias noise off the load
xrpg ibias pg vss rppd w=0.5u l=19u b=0
* 3.75 pF, holds load gate against its cgd
xcpg pg vdd cap_cmim w=50u l=50u
* 90x diode, 1.5 mA into the core
xmpl out pg vdd vdd sg13_lv_pmos w=90u l=0.3u ng=15

* gain stage
* gm 31 mS at 1.6 mA, vgs 0.48 V
xmin mid in vss vss sg13_lv_nmos w=400u l=0.13u ng=40
* wide so in-to-mid gain stays near 2
xmcas out cg mid vss sg13_lv_nmos w=100u l=0.13u ng=20
* 6k shunt, more loop gain for bandwidth
xrsh vdd out vss rppd w=2u l=46u b=0

* feedback
* r_f 5k for bandwidth at wcs, narrow for low plate cap
xrf out fb vss rppd w=1u l=19u b=0

* cascode gate
* 20 uA from the load mirror
xmpc cg pg vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1
* cascode replica at its density
xmcr cg cg cs vss sg13_lv_nmos w=1.1u l=0.13u ng=1
* 9k at 20 uA, leaves the cascode room at ff hot
xrcs cs vss vss rppd w=0.5u l=17.1u b=0
* 0.6 pF, holds cascode gate
xccg cg vss cap_cmim w=20u l=20u

* clamp gate
* about 5 uA from the load mirror
xmpk ca pg vdd vdd sg13_lv_pmos w=0.25u l=0.3u ng=1
* clamp replica, moderate inversion at 5 uA
xmkp gk gk ca ca sg13_lv_pmos w=20u l=0.13u ng=4
* input device replica at its density
xmkn gk ca ks vss sg13_lv_nmos w=1.1u l=0.13u ng=1
* 40k, sets clamp vsg near 0.1 V at rest
xrks ks vss vss rppd w=0.5u l=77u b=0
* 2.4 pF, holds clamp gate during the echo
xcgk gk vss cap_cmim w=40u l=40u

* input clamp
* 10 mA at 1.1 V, well tied to its source
xclamp vss gk in in sg13_lv_pmos w=400u l=0.13u ng=40
.ends tia
