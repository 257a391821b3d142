* bakdet squarer and replica
.subckt bakdet_squarer vdd vss inp inn vgsq vgrep vgp awake sq rp
.param wload=22 lload=1.2 lgate=1.5 wcc=19.2

* coupling capacitors, 0.75 pF each
XCCP inp gsqp sky130_fd_pr__cap_mim_m3_1 w={wcc} l={wcc}
XCCN inn gsqn sky130_fd_pr__cap_mim_m3_1 w={wcc} l={wcc}

* squarer gate resistors, 1.2 kOhm
XRGP gsqp vgsq vss sky130_fd_pr__res_high_po w=0.69 l={lgate}
XRGN gsqn vgsq vss sky130_fd_pr__res_high_po w=0.69 l={lgate}

* replica gate networks
* The replica gates get the same resistor and capacitor as the squarer gates, so a move of vcm
* or a trim step settles on both sides with the same time constant.
XRGA grepa vgrep vss sky130_fd_pr__res_high_po w=0.69 l={lgate}
XRGB grepb vgrep vss sky130_fd_pr__res_high_po w=0.69 l={lgate}
XCRA grepa vss sky130_fd_pr__cap_mim_m3_1 w={wcc} l={wcc}
XCRB grepb vss sky130_fd_pr__cap_mim_m3_1 w={wcc} l={wcc}

* squarer pair
* W*L = 4.3 um2 keeps the squarer and replica offset near 1.6 mV sigma at the gate, inside the trim
* range; about 110 uA at 4.6 uA/um gives gm/ID near 17 and fT above 12 GHz (tables/nfet_01v8_gmid.csv)
* L = 0.18 um is the edge between two model bins. A literal length lands in the 0.18 to 0.25 um bin,
* but any expression on the instance line gives 0.17999 um and the bin below, which at ss and ff
* differs by up to 1.7x in current. The squarer, the replica and the vcm copy in bias.spice are
* therefore all written with literal sizes.
XMSQP sq gsqp ssq vss sky130_fd_pr__nfet_01v8 w=24 l=0.18 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMSQN sq gsqn ssq vss sky130_fd_pr__nfet_01v8 w=24 l=0.18 ad=6.96 as=6.96 pd=48.58 ps=48.58

* replica pair
XMRPA rp grepa srp vss sky130_fd_pr__nfet_01v8 w=24 l=0.18 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMRPB rp grepb srp vss sky130_fd_pr__nfet_01v8 w=24 l=0.18 ad=6.96 as=6.96 pd=48.58 ps=48.58

* triode loads
* lvt devices at vgp keep the loads about 0.85 V over threshold at 0.2 to 0.4 V of drop, deep in
* triode even at 1.62 V, so G_sq follows the bias (4.7 to 5.5 over the corners).
XMLSQ sq vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wload} l={lload} ad={0.29*wload} as={0.29*wload} pd={2*(wload+0.29)} ps={2*(wload+0.29)}
XMLRP rp vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wload} l={lload} ad={0.29*wload} as={0.29*wload} pd={2*(wload+0.29)} ps={2*(wload+0.29)}

* sleep footers
XMFSQ ssq awake vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.39 as=1.39 pd=10.18 ps=10.18 m=12
XMFRP srp awake vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.39 as=1.39 pd=10.18 ps=10.18 m=12
.ends bakdet_squarer
