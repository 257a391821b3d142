* bakdet detector core
.include squarer.spice
.include lpamp.spice
.subckt bakdet_core vdd vss inp inn vgsq vgrep vgp vbn sleep slow eq dump_pulse lpp lpn

* sleep input, drives the footers
XMSLN awake sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSLP awake sleep vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* slow input
XMSW1N slowb slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSW1P slowb slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMSW2N slowi slowb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSW2P slowi slowb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* eq input
XMEQ1N eqb eq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMEQ1P eqb eq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMEQ2N eqi eqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMEQ2P eqi eqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* dump pulse buffer, drives the dump switches' 54 um of gate
XMDUMPN dump_gate dump_pulse vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDUMPP dump_gate dump_pulse vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* squarer and replica
XSQUARER vdd vss inp inn vgsq vgrep vgp awake sq rp bakdet_squarer

* low-pass amplifier
XLPAMP vdd vss sq rp vbn awake slowi slowb eqi eqb dump_gate lpp lpn bakdet_lpamp
.ends bakdet_core
