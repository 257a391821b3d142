* bakdet top level
.subckt bakdet vdd vss inp inn vref clk slow dump sleep code6 code5 code4 code3 code2 code1 code0 dout half_step clk_logic

Xbias vdd vss sleep vcm vbn vgp bakdet_bias
Xtrim vdd vss vref vcm sleep code0 code1 code2 code3 code4 code5 code6 half_step vgsq vgrep bakdet_trim
Xcore vdd vss inp inn vgsq vgrep vgp vbn sleep slow eq dump_pulse lpp lpn bakdet_core
Xcomp vdd vss lpp lpn clk sleep vbn eq dump dump_pulse dout clk_logic bakdet_comparator

* wire loads between the blocks, estimates until the top level is drawn
* About 0.1 fF/um of metal 2 or 3 over 100 to 200 um of route; vbn and eq run to the core and the comparator.
Cwire_lpp lpp vss 10f
Cwire_lpn lpn vss 10f
Cwire_vbn vbn vss 20f
Cwire_vcm vcm vss 15f
Cwire_vgsq vgsq vss 10f
Cwire_vgrep vgrep vss 10f
Cwire_vgp vgp vss 15f
Cwire_eq eq vss 10f
Cwire_dump_pulse dump_pulse vss 10f
* the trim logic's clock pin and its route
Cwire_clk_logic clk_logic vss 15f

.ends bakdet
