* bakdet top level
.subckt bakdet vdd vss inp inn vref clk slow sleep code6 code5 code4 code3 code2 code1 code0 dout half_step

Xbias vdd vss sleep vcm vbn vgp bakdet_bias
Xtrim vdd vss vref vcm sleep code0 code1 code2 code3 code4 code5 code6 half_step vgsq vgrep bakdet_trim
Xcore vdd vss inp inn vgsq vgrep vgp vbn sleep slow eq lpp lpn bakdet_core
Xcomp vdd vss lpp lpn clk sleep vbn eq dout bakdet_comparator

.ends bakdet
