module trim_search (clk, rst_n, start, sleep, slow, dump, dout, code, half_step, done);
 input clk;
 input rst_n;
 input start;
 input sleep;
 input slow;
 input dump;
 input dout;
 output [6:0] code;
 output half_step;
 output done;

 sky130_fd_sc_hd__conb_1 tie (.LO(done));
 assign code = 7'd69;
 assign half_step = done;
endmodule
