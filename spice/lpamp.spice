* bakdet low-pass amplifier
.subckt bakdet_lpamp vdd vss sq rp vbn awake slow slowb eq eqb dump_gate lpp lpn
.param win=36 lin=1 lload=42 wfix=5.4 wground=5.3 wslow=14.3 wdump=9 wdump_plate=18

* input pair
* W*L = 36 um2 for offset; 1.7 uA/um at L = 1 um at tt gives gm/ID near 14 (tables/nfet_01v8_gmid.csv)
XMINP lpp sq tail vss sky130_fd_pr__nfet_01v8 w={win} l={lin} ad={0.29*win} as={0.29*win} pd={2*(win+0.29)} ps={2*(win+0.29)}
XMINN lpn rp tail vss sky130_fd_pr__nfet_01v8 w={win} l={lin} ad={0.29*win} as={0.29*win} pd={2*(win+0.29)} ps={2*(win+0.29)}

* load resistors, 9.74 kOhm at tt
XRLP lpp vdd vss sky130_fd_pr__res_high_po w=1.41 l={lload}
XRLN lpn vdd vss sky130_fd_pr__res_high_po w=1.41 l={lload}

* tail, 15 units of W = 2 um on the vbn rail, 120 uA at tt (74 at ss_cold, 190 at ff_hot)
XMTAIL tail vbn foot vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=15

* sleep footer
XMFOOT foot awake vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=15

* fixed pole capacitors, about 60 fF from each output to vss and two mirrored halves of 63 fF across
* The comparator kicks both outputs by 15 to 30 mV of common mode at every clock edge. The grounded
* part holds that kick down, and is kept small so that the common mode settles fast at release.
* Sized on the extracted core, whose wiring, MIM fringes and dump switches add about 85 fF to each output:
* the fast pole reads 23.3, 28.2 and 35.5 MHz at ss_cold, tt and ff_hot there, central in the window.
XCGP lpp vss sky130_fd_pr__cap_mim_m3_1 w={wground} l={wground}
XCGN lpn vss sky130_fd_pr__cap_mim_m3_1 w={wground} l={wground}
XCFIXA lpp lpn sky130_fd_pr__cap_mim_m3_1 w={wfix} l={wfix}
XCFIXB lpn lpp sky130_fd_pr__cap_mim_m3_1 w={wfix} l={wfix}

* slow-mode capacitor, two halves of about 420 fF, 5.7 to 9.4 MHz extracted
* Each half hangs from one output. Slow mode switches its free plate to the other output; fast
* mode shorts that plate to its own output, so no plate floats and both outputs see the same load.
XCSLOWA lpp slowa sky130_fd_pr__cap_mim_m3_1 w={wslow} l={wslow}
XCSLOWB lpn slowb_plate sky130_fd_pr__cap_mim_m3_1 w={wslow} l={wslow}

* slow-mode switches
* The outputs sit 0.65 V below vdd (0.94 V at ss, 1.62 V, 85 C), where the NMOS gets little overdrive
* and is off at ss. The lvt PMOS carries the switch, 0.46 to 1.03 kOhm over the corners and crossings.
XMSAN slowa slow lpn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSAP slowa slowb lpn vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSBN slowb_plate slow lpp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSBP slowb_plate slowb lpp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* fast-mode plate shorts, lvt PMOS for the same reason
* 1.5 to 4.5 kOhm keeps each plate on its own output up to about 80 MHz.
XMFAN slowa slowb lpp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFAP slowa slow lpp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMFBN slowb_plate slowb lpn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFBP slowb_plate slow lpn vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* squarer equalizer
XMEQSN sq eq rp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEQSP sq eqb rp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output equalizer
XMEQLN lpp eq lpn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEQLP lpp eqb lpn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dump switches, lpp to lpn and each slow-capacitor half plate to plate
* lvt PMOS alone, as the outputs sit too high for an NMOS at ss. Two devices across the outputs, drain
* and source swapped, load both alike. 9 and 18 um leave under 2% of a 400 mVpp symbol after a 1.3 ns
* dump at ss_cold in both modes. Their junctions and wiring took 5% of the fast pole, paid back from the
* ground capacitors.
XMDUMPA lpp dump_gate lpn vdd sky130_fd_pr__pfet_01v8_lvt w={wdump} l=0.35 ad={0.29*wdump} as={0.29*wdump} pd={2*(wdump+0.29)} ps={2*(wdump+0.29)}
XMDUMPB lpn dump_gate lpp vdd sky130_fd_pr__pfet_01v8_lvt w={wdump} l=0.35 ad={0.29*wdump} as={0.29*wdump} pd={2*(wdump+0.29)} ps={2*(wdump+0.29)}
XMDUMPSA slowa dump_gate lpp vdd sky130_fd_pr__pfet_01v8_lvt w={wdump_plate} l=0.35 ad={0.29*wdump_plate} as={0.29*wdump_plate} pd={2*(wdump_plate+0.29)} ps={2*(wdump_plate+0.29)}
XMDUMPSB slowb_plate dump_gate lpn vdd sky130_fd_pr__pfet_01v8_lvt w={wdump_plate} l=0.35 ad={0.29*wdump_plate} as={0.29*wdump_plate} pd={2*(wdump_plate+0.29)} ps={2*(wdump_plate+0.29)}
.ends bakdet_lpamp
