* bakdet low-pass amplifier
.subckt bakdet_lpamp vdd vss sq rp vbn awake slow slowb eq eqb lpp lpn
.param win=36 lin=1 lload=42 wfix=4.9 wground=10.5 wslow=14.7

* input pair
* W*L = 36 um2 for offset; 2.1 uA/um at L = 1 um gives gm/ID near 13.5 (tables/nfet_01v8_gmid.csv)
XMINP lpp sq tail vss sky130_fd_pr__nfet_01v8 w={win} l={lin} ad={0.29*win} as={0.29*win} pd={2*(win+0.29)} ps={2*(win+0.29)}
XMINN lpn rp tail vss sky130_fd_pr__nfet_01v8 w={win} l={lin} ad={0.29*win} as={0.29*win} pd={2*(win+0.29)} ps={2*(win+0.29)}

* load resistors, 10 kOhm
XRLP lpp vdd vss sky130_fd_pr__res_high_po w=1.41 l={lload}
XRLN lpn vdd vss sky130_fd_pr__res_high_po w=1.41 l={lload}

* tail, 15 units of W = 2 um on the vbn rail (5 uA/um), 150 uA
XMTAIL tail vbn foot vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=15

* sleep footer
XMFOOT foot awake vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=15

* fixed pole capacitors, 230 fF from each output to vss and two mirrored halves of 52 fF across
* The comparator kicks both outputs by about 20 mV of common mode at every clock edge. The grounded
* part holds that kick down and still lets the common mode settle in about 3 ns at release.
XCGP lpp vss sky130_fd_pr__cap_mim_m3_1 w={wground} l={wground}
XCGN lpn vss sky130_fd_pr__cap_mim_m3_1 w={wground} l={wground}
XCFIXA lpp lpn sky130_fd_pr__cap_mim_m3_1 w={wfix} l={wfix}
XCFIXB lpn lpp sky130_fd_pr__cap_mim_m3_1 w={wfix} l={wfix}

* slow-mode capacitor, two halves of 445 fF
* Each half hangs from one output. Slow mode switches its free plate to the other output; fast
* mode shorts that plate to its own output, so no plate floats and both outputs see the same load.
XCSLOWA lpp slowa sky130_fd_pr__cap_mim_m3_1 w={wslow} l={wslow}
XCSLOWB lpn slowb_plate sky130_fd_pr__cap_mim_m3_1 w={wslow} l={wslow}

* slow-mode switches
* The outputs sit about 0.5 V below vdd, where at 1.62 V and -20 C only the lvt NMOS side conducts well.
XMSAN slowa slow lpn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSAP slowa slowb lpn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSBN slowb_plate slow lpp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSBP slowb_plate slowb lpp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fast-mode plate shorts
XMFAN slowa slowb lpp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFAP slowa slow lpp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFBN slowb_plate slowb lpn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFBP slowb_plate slow lpn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* squarer equalizer
XMEQSN sq eq rp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEQSP sq eqb rp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output equalizer
XMEQLN lpp eq lpn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEQLP lpp eqb lpn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load estimates, to be removed once drawn
CWLPP lpp vss 5f
CWLPN lpn vss 5f
CWTAIL tail vss 3f
CWSA slowa vss 3f
CWSB slowb_plate vss 3f
.ends bakdet_lpamp
