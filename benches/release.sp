Sleep release of the low-pass outputs, both modes
.include ../spice/bakdet.spice
.param clock_period=16.667n slow_select=0

* supply and reference
Vdd vdd 0 {vdd}
Vref vref_source 0 1.2
Rref vref_source vref 100

* clock, mode and sleep through 1 kOhm
Vclk clk_source 0 pulse(0 {vdd} {clock_period/2} 100p 100p {clock_period/2-100p} {clock_period})
Rclk clk_source clk 1k
Vslow slow_source 0 {slow_select*vdd}
Rslow slow_source slow 1k
Rdump dump 0 1k
* release just after a rising edge, so the sequencer waits a whole symbol
Vsleep sleep_source 0 pwl(0 {vdd} {clock_period/2+0.3n} {vdd} {clock_period/2+0.4n} 0)
Rsleep sleep_source sleep 1k

* code 67, mid-scale plus three steps, keeps the outputs near their working point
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
Vhalf half_source 0 0
Rhalf half_source half_step 1k

* RF inputs terminated in the source's 50 Ohm
Rinp inp 0 50
Rinn inn 0 50

Xdut vdd 0 inp inn vref clk slow dump sleep code6 code5 code4 code3 code2 code1 code0 dout half_step clk_logic bakdet
Cdout dout 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.lpp) v(xdut.lpn) v(sleep_source) v(vdd)

* fast mode, 31 symbols
tran 50p 530n 0 0.5n
wrdata fast.dat v(xdut.lpp) v(xdut.lpn) v(sleep_source) v(vdd)

* slow mode, 31 symbols
alterparam slow_select=1
alterparam clock_period=62.5n
reset
tran 50p 1.97u 0 1n
wrdata slow.dat v(xdut.lpp) v(xdut.lpn) v(sleep_source) v(vdd)
.endc
.end
