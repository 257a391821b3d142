* bakdet bias: beta multiplier on res_high_po with start-up, sleep clamps and vcm keeper
.subckt bakdet_bias vdd vss sleep vcm vbn vgp
.param rb_length=14 keep_length=5 keep_diode_length=3

* sleep input
xmn_sleep_in sleepb sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_sleep_in sleepb sleep vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_sleep_buf sleep_on sleepb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_sleep_buf sleep_on sleepb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* beta multiplier, K = 4
* The branch current reads as @m.<instance>.xmn_beta_diode.msky130_fd_pr__nfet_01v8[id], or as v(beta_r) across R_B.
* 5 uA/um at L = 0.5 um keeps the pair in moderate inversion. At L = 1 um the loop's slow mode took
* 10 ns of time constant to recover from the start-up kick, and the LP tail current followed it.
* The multiplier drives only its own mirror and one branch, so its loop settles in a few ns after release.
xmp_beta_diode beta_p beta_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_beta_mirror beta_n beta_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_beta_diode beta_n beta_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_beta_wide1 beta_p beta_n beta_r vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_beta_wide2 beta_p beta_n beta_r vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_beta_wide3 beta_p beta_n beta_r vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_beta_wide4 beta_p beta_n beta_r vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* R_B about 7.1 kOhm sets 10 uA at tt (7.3 at ss_cold, 15 at ff_hot)
xrb beta_r vss vss sky130_fd_pr__res_high_po w=0.69 l={rb_length}

* start-up
* L = 15 um is the longest pfet_01v8 that the ss models accept.
xmp_start_pull1 start_mid1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_start_pull2 start_gate vss start_mid1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_start_detect start_gate beta_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_start_kick beta_p start_gate start_mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_start_enable start_mid2 sleepb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* branch reference, 36 uA at tt
* Twice the current of the first cut, so that bias_n charges its 1 pF of gates in a few ns.
xmp_branch bias_n beta_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn_branch bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* source rail, 36 uA at tt
* L = 0.5 um keeps the rail's gate area small; its diode and copies all sit near 1 V of drain.
xmn_feed bias_p bias_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp_feed bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* vcm, a copy of one squarer device at the squarer current
* The copy's drain drives an lvt follower whose source is vcm, so vcm is the gate voltage at which the
* copy takes what its PMOS sources give, at a drain of 1.2 to 1.3 V. The footer share in its source
* matches the squarer's footers. Sizes are literal, since L = 0.18 um is a model bin edge (squarer.spice).
xmp_vcm vcm_sense bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmp_vcm_trim_switch trim_source sleep_on vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_vcm_trim vcm_sense vcm_trim trim_source vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn_vcm vcm_sense vcm vcm_source vss sky130_fd_pr__nfet_01v8 w=24 l=0.18 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmn_vcm_switch vcm_source sleepb vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.39 as=1.39 pd=10.18 ps=10.18 m=6
* W = 200 um keeps the follower near weak inversion, so vcm_sense stays 0.3 V below vdd at ss, 1.62 V, -20 C.
* The loop bench breaks the loop at these two lines, in its own copy of the netlist.
xmn_follower vdd vcm_sense vcm vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=10 ad=58 as=58 pd=405.8 ps=405.8
xmn_follower_sink vcm bias_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 0.2 pF on vcm_sense keeps the loop's crossing well below the pole at vcm.
xc_sense vcm_sense vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* squarer current monitor, 106 uA at tt
* A second copy on half a squarer load sits where the squarer drains sit, beside half a load that
* carries the target current from bias_n. The trim amplifier sets the copy's source current until both
* halves drop the same voltage. The squarer current then follows the bias, and not DIBL at the squarer
* drains (vdd - 0.2 to 0.4 V) or the headroom of the copy's PMOS sources.
xmp_monitor_load monitor vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=1.2 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmn_monitor monitor vcm monitor_source vss sky130_fd_pr__nfet_01v8 w=24 l=0.18 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmn_monitor_switch monitor_source sleepb vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.39 as=1.39 pd=10.18 ps=10.18 m=6
xmp_target_load target vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=1.2 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmn_target_sink target bias_n vss vss sky130_fd_pr__nfet_01v8 w=44 l=1 ad=12.76 as=12.76 pd=88.58 ps=88.58

* trim amplifier, 18 uA at tt
* vcm_trim rests at vss in sleep. At release the input pair, whose gates are still near vdd, joins it
* to trim_mirror through the transmission gates, so it is at 0.6 to 0.8 V within 4 ns and vcm_sense
* rises slowly until bias_p comes up. vcm dips 25 to 85 mV at about 8 ns and settles about 30 ns after
* release. 0.2 pF damps the trim loop.
xmn_trim_in_target trim_drain_a target trim_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_trim_in_monitor trim_drain_b monitor trim_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The transmission gates open in sleep, when both inputs sit at vdd and would join the two clamps.
xmp_trim_switch_a trim_mirror sleep_on trim_drain_a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_trim_switch_a trim_mirror sleepb trim_drain_a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_trim_switch_b vcm_trim sleep_on trim_drain_b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_trim_switch_b vcm_trim sleepb trim_drain_b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_trim_mirror trim_mirror trim_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_trim_out vcm_trim trim_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_trim_tail trim_tail bias_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc_trim vcm_trim vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* vbn, 36 uA at tt
* Four times the W=2 L=1 unit of the tails, so the 167 uA of tails at tt hang on a fast node.
xmp_vbn vbn bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn_vbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vgp, 72 uA at tt
* W/L = 4 at 72 uA puts the lvt diode about 0.85 V over threshold, so the W/L = 18 loads at
* 200 uA stay deep in triode and follow the bias.
xmn_vgp vgp bias_n vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmp_vgp vgp_diode vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=1.2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmn_vgp_diode_switch vgp_diode sleepb vgp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sleep clamps
* vgp rests at vss, so at release the lvt diode pulls it up from below instead of the sink slewing it down from vdd.
xmp_clamp_beta beta_p sleepb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_clamp_beta beta_n sleep_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_clamp_branch bias_n sleep_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_clamp_mirror trim_mirror sleepb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_clamp_feed bias_p sleepb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_clamp_vgp vgp sleep_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_clamp_sense vcm_sense sleep_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_clamp_trim vcm_trim sleep_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_clamp_vbn vbn sleep_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vcm keeper
* The keeper's own diode replaces the squarer's unit diode in sleep, scaled to the keeper current.
xmp_keep_switch keep_mid1 sleepb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_keep1 keep_mid2 vss keep_mid1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_keep2 vcm vss keep_mid2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l={keep_length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_keep_switch vcm sleep_on keep_drain vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_keep_diode keep_drain vcm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={keep_diode_length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads, estimates until drawn
cw_beta_p beta_p vss 5f
cw_beta_n beta_n vss 5f
cw_beta_r beta_r vss 3f
cw_start start_gate vss 2f
cw_vcm vcm vss 5f
cw_vcm_sense vcm_sense vss 5f
cw_monitor monitor vss 3f
cw_target target vss 3f
cw_vcm_trim vcm_trim vss 2f
cw_vbn vbn vss 5f
cw_vgp vgp vss 5f
cw_bias_n bias_n vss 5f
cw_bias_p bias_p vss 5f
cw_sleepb sleepb vss 2f
cw_sleep_on sleep_on vss 2f
.ends bakdet_bias
