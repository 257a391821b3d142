Fast and slow pole of the low-pass amplifier, AC from vref
.include ../spice/bakdet.spice
.param clock_period=16.667n slow_select=0

* supply and reference
Vdd vdd 0 {vdd}
Vref vref_source 0 1.2 ac 1
Rref vref_source vref 100

* clock, mode and sleep through 1 kOhm
Vclk clk_source 0 pulse(0 {vdd} {clock_period/2} 100p 100p {clock_period/2-100p} {clock_period})
Rclk clk_source clk 1k
Vslow slow_source 0 {slow_select*vdd}
Rslow slow_source slow 1k
Vsleep sleep_source 0 0
Rsleep sleep_source sleep 1k

* code 67, mid-scale plus the fast threshold, keeps the outputs near their working point
Vcode6 code6_source 0 {vdd}
Vcode5 code5_source 0 0
Vcode4 code4_source 0 0
Vcode3 code3_source 0 0
Vcode2 code2_source 0 0
Vcode1 code1_source 0 {vdd}
Vcode0 code0_source 0 {vdd}
Rcode6 code6_source code6 1k
Rcode5 code5_source code5 1k
Rcode4 code4_source code4 1k
Rcode3 code3_source code3 1k
Rcode2 code2_source code2 1k
Rcode1 code1_source code1 1k
Rcode0 code0_source code0 1k

* RF inputs terminated in the source's 50 Ohm
Rinp inp 0 50
Rinn inn 0 50

Xdut vdd 0 inp inn vref clk slow sleep code6 code5 code4 code3 code2 code1 code0 dout bakdet
Cdout dout 0 20f

* An AC analysis sees no clock edge, so the sequencer is set to its released state here and the post script
* refuses the run unless the equalizers are off.
.nodeset v(xdut.xcomp.seq_arm)=1.8 v(xdut.xcomp.seq_run)=1.8 v(xdut.xcomp.seq_arm_n)=0 v(xdut.xcomp.seq_run_n)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* fast mode
op
wrdata fast_op.dat v(xdut.eq) v(vdd)
ac dec 40 100k 2g
let ratio = mag((v(xdut.lpp)-v(xdut.lpn))/(v(xdut.xcore.sq)-v(xdut.xcore.rp)))
wrdata fast_ac.dat ratio

* slow mode
alterparam slow_select=1
reset
op
wrdata slow_op.dat v(xdut.eq) v(vdd)
ac dec 40 100k 2g
let ratio = mag((v(xdut.lpp)-v(xdut.lpn))/(v(xdut.xcore.sq)-v(xdut.xcore.rp)))
wrdata slow_ac.dat ratio
.endc
.end
