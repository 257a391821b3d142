Start-up of the bias from a 10 us supply ramp, then from sleep release
.include ../spice/bakdet.spice

* supply ramps from zero; reference present throughout
Vdd vdd 0 pwl(0 0 10u {vdd})
Vref vref_source 0 1.2
Rref vref_source vref 100

* sleep from 12 to 14 us; clock, mode and code held low
Vsleep sleep_source 0 pwl(0 0 12u 0 12.0001u {vdd} 14u {vdd} 14.0001u 0)
Rsleep sleep_source sleep 1k
Rclk clk 0 1k
Rslow slow 0 1k
Rdump dump 0 1k
Rcode6 code6 0 1k
Rcode5 code5 0 1k
Rcode4 code4 0 1k
Rcode3 code3 0 1k
Rcode2 code2 0 1k
Rcode1 code1 0 1k
Rcode0 code0 0 1k
Rhalf half_step 0 1k

* RF inputs terminated in the source's 50 Ohm
Rinp inp 0 50
Rinn inn 0 50

Xdut vdd 0 inp inn vref clk slow dump sleep code6 code5 code4 code3 code2 code1 code0 dout half_step clk_logic bakdet
Cdout dout 0 20f

.control
set num_threads=1
save @m.xdut.xbias.xmn_beta_diode.msky130_fd_pr__nfet_01v8[id]
tran 1n 16u 0 20n
let branch = @m.xdut.xbias.xmn_beta_diode.msky130_fd_pr__nfet_01v8[id]
* 2 us after the ramp ends, and 2 us after release
meas tran ramp_a avg branch from=11.5u to=12u
meas tran release_a avg branch from=15.5u to=16u
let ramp_ua = ramp_a*1e6
let release_ua = release_a*1e6
echo "ramp_ua = $&ramp_ua"
echo "release_ua = $&release_ua"
.endc
.end
