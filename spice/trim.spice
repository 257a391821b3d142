* bakdet trim: 7-bit R-2R ladder on a switched vref rail and the two gate-bias dividers
.subckt bakdet_trim vdd vss vref vcm sleep code0 code1 code2 code3 code4 code5 code6 half_step vgsq vgrep
.param unit_length=176 series_length=176.9 divider_width=2.85 top_length=17.64 bottom_length=11.56

* sleep input
xmn_sleep_in sleepb sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_sleep_in sleepb sleep vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_sleep_buf sleep_on sleepb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_sleep_buf sleep_on sleepb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* vref header
* Body at vref, since the gate drive is only vref when on; 40 um keeps the drop near 1 mV.
xmp_header rail sleep_on vref vref sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* code inputs
* A NOR with sleep sends every driver to the open rail in sleep, so the ladder floats at vcm and loads it with nothing.
xmn_code0_a drive0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_code0_b drive0 sleep_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_code0_a code0_mid code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_code0_b drive0 sleep_on code0_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_code1_a drive1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_code1_b drive1 sleep_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_code1_a code1_mid code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_code1_b drive1 sleep_on code1_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_code2_a drive2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_code2_b drive2 sleep_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_code2_a code2_mid code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_code2_b drive2 sleep_on code2_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_code3_a drive3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_code3_b drive3 sleep_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_code3_a code3_mid code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_code3_b drive3 sleep_on code3_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_code4_a drive4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_code4_b drive4 sleep_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_code4_a code4_mid code4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_code4_b drive4 sleep_on code4_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_code5_a drive5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_code5_b drive5 sleep_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_code5_a code5_mid code5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_code5_b drive5 sleep_on code5_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_code6_a drive6 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_code6_b drive6 sleep_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_code6_a code6_mid code6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_code6_b drive6 sleep_on code6_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_half_a drive_half half_step vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_half_b drive_half sleep_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_half_a half_mid half_step vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_half_b drive_half sleep_on half_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit drivers on the rail
* On resistances near 1 kOhm against 2R = 167 kOhm (tt, 27 C); the series R is longer by half their mean.
* The wells sit on vref, which stays up in sleep, while the rail floats.
xmp_driver_bit0 bit0 drive0 rail vref sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_driver_bit0 bit0 drive0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_driver_bit1 bit1 drive1 rail vref sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_driver_bit1 bit1 drive1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_driver_bit2 bit2 drive2 rail vref sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_driver_bit2 bit2 drive2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_driver_bit3 bit3 drive3 rail vref sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_driver_bit3 bit3 drive3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_driver_bit4 bit4 drive4 rail vref sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_driver_bit4 bit4 drive4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_driver_bit5 bit5 drive5 rail vref sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_driver_bit5 bit5 drive5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_driver_bit6 bit6 drive6 rail vref sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_driver_bit6 bit6 drive6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_driver_half bit_half drive_half rail vref sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_driver_half bit_half drive_half vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_driver_end end sleepb rail vref sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_driver_end end sleepb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_driver_mid_top mid_top vss rail vref sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_driver_mid_top mid_top vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_driver_mid_bottom mid_bottom sleepb rail vref sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_driver_mid_bottom mid_bottom sleepb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* R-2R ladder, V_L = vref*(D + half_step/2)/128 at node ladder6
* The half-step section below bit 0 replaces the 2R termination and shows ladder0 the same 2R, so
* the seven code bits keep their weights. It moves the gate difference by half a step while the trim
* search runs, and the decision then flips at the code nearest the null.
xr_end_a end end_mid vss sky130_fd_pr__res_high_po w=0.69 l={unit_length}
xr_end_b end_mid ladder_half vss sky130_fd_pr__res_high_po w=0.69 l={unit_length}
xr_leg_half_a bit_half leg_half_mid vss sky130_fd_pr__res_high_po w=0.69 l={unit_length}
xr_leg_half_b leg_half_mid ladder_half vss sky130_fd_pr__res_high_po w=0.69 l={unit_length}
xr_series0 ladder_half ladder0 vss sky130_fd_pr__res_high_po w=0.69 l={series_length}
xr_leg0_a bit0 leg0_mid vss sky130_fd_pr__res_high_po w=0.69 l={unit_length}
xr_leg0_b leg0_mid ladder0 vss sky130_fd_pr__res_high_po w=0.69 l={unit_length}
xr_leg1_a bit1 leg1_mid vss sky130_fd_pr__res_high_po w=0.69 l={unit_length}
xr_leg1_b leg1_mid ladder1 vss sky130_fd_pr__res_high_po w=0.69 l={unit_length}
xr_leg2_a bit2 leg2_mid vss sky130_fd_pr__res_high_po w=0.69 l={unit_length}
xr_leg2_b leg2_mid ladder2 vss sky130_fd_pr__res_high_po w=0.69 l={unit_length}
xr_leg3_a bit3 leg3_mid vss sky130_fd_pr__res_high_po w=0.69 l={unit_length}
xr_leg3_b leg3_mid ladder3 vss sky130_fd_pr__res_high_po w=0.69 l={unit_length}
xr_leg4_a bit4 leg4_mid vss sky130_fd_pr__res_high_po w=0.69 l={unit_length}
xr_leg4_b leg4_mid ladder4 vss sky130_fd_pr__res_high_po w=0.69 l={unit_length}
xr_leg5_a bit5 leg5_mid vss sky130_fd_pr__res_high_po w=0.69 l={unit_length}
xr_leg5_b leg5_mid ladder5 vss sky130_fd_pr__res_high_po w=0.69 l={unit_length}
xr_leg6_a bit6 leg6_mid vss sky130_fd_pr__res_high_po w=0.69 l={unit_length}
xr_leg6_b leg6_mid ladder6 vss sky130_fd_pr__res_high_po w=0.69 l={unit_length}
xr_series1 ladder0 ladder1 vss sky130_fd_pr__res_high_po w=0.69 l={series_length}
xr_series2 ladder1 ladder2 vss sky130_fd_pr__res_high_po w=0.69 l={series_length}
xr_series3 ladder2 ladder3 vss sky130_fd_pr__res_high_po w=0.69 l={series_length}
xr_series4 ladder3 ladder4 vss sky130_fd_pr__res_high_po w=0.69 l={series_length}
xr_series5 ladder4 ladder5 vss sky130_fd_pr__res_high_po w=0.69 l={series_length}
xr_series6 ladder5 ladder6 vss sky130_fd_pr__res_high_po w=0.69 l={series_length}

* mid-scale divider, V_M = vref/2 with the ladder's source resistance
xr_mid_top_a mid_top mid_top_mid vss sky130_fd_pr__res_high_po w=0.69 l={unit_length}
xr_mid_top_b mid_top_mid mid vss sky130_fd_pr__res_high_po w=0.69 l={unit_length}
xr_mid_bottom_a mid_bottom mid_bottom_mid vss sky130_fd_pr__res_high_po w=0.69 l={unit_length}
xr_mid_bottom_b mid_bottom_mid mid vss sky130_fd_pr__res_high_po w=0.69 l={unit_length}

* gate-bias divider to vgrep
* The bottom resistor's noise reaches the gates as signal does, so it is as low as alpha = 1/60 allows
* above the ladder's 83.4 kOhm (1.46 kOhm), and the top adds only the 2.15 kOhm still needed. Both are
* 2.85 um wide, so that the head resistance, which has no temperature coefficient, is 8% of each and the
* step holds within 0.2% from -20 to 85 C (156.1 uV in the detector at tt and 27 C). Drawn 0.35 um wide,
* half of each was head and the step fell 2.3% over that range. The gate difference settles to 1% of a
* code step in about 23 ns at tt, set by the gate resistors and coupling capacitors behind it, and each
* divider loads vcm with at most about 9 uA at the ends of the code range (about 1 uA near mid-scale).
xr_grep_top ladder6 vgrep vss sky130_fd_pr__res_high_po w={divider_width} l={top_length}
xr_grep_bottom vgrep vcm vss sky130_fd_pr__res_high_po w={divider_width} l={bottom_length}

* gate-bias divider to vgsq
xr_gsq_top mid vgsq vss sky130_fd_pr__res_high_po w={divider_width} l={top_length}
xr_gsq_bottom vgsq vcm vss sky130_fd_pr__res_high_po w={divider_width} l={bottom_length}

* wire loads, estimates until drawn
cw_rail rail vss 10f
cw_ladder6 ladder6 vss 5f
cw_mid mid vss 5f
cw_vgrep vgrep vss 5f
cw_vgsq vgsq vss 5f
cw_sleepb sleepb vss 2f
cw_sleep_on sleep_on vss 3f
.ends bakdet_trim
