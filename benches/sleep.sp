Sleep current from supply and reference, with the clock running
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
Vsleep sleep_source 0 {vdd}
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
save i(vdd) i(vref)
tran 50p 1u 0 0.5n
* 30 clock periods after the first 500 ns
meas tran supply_a avg i(vdd) from=500n to=1u
meas tran reference_a avg i(vref) from=500n to=1u
let current_ua = -(supply_a + reference_a)*1e6
echo "current_ua = $&current_ua"
.endc
.end
