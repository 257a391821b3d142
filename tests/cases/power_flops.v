module flops (clk, rst_n, d, q);
 input clk;
 input rst_n;
 input d;
 output [7:0] q;

 sky130_fd_sc_hd__dfrtp_1 bit0 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q[0]));
 sky130_fd_sc_hd__dfrtp_1 bit1 (.CLK(clk), .D(q[0]), .RESET_B(rst_n), .Q(q[1]));
 sky130_fd_sc_hd__dfrtp_1 bit2 (.CLK(clk), .D(q[1]), .RESET_B(rst_n), .Q(q[2]));
 sky130_fd_sc_hd__dfrtp_1 bit3 (.CLK(clk), .D(q[2]), .RESET_B(rst_n), .Q(q[3]));
 sky130_fd_sc_hd__dfrtp_1 bit4 (.CLK(clk), .D(q[3]), .RESET_B(rst_n), .Q(q[4]));
 sky130_fd_sc_hd__dfrtp_1 bit5 (.CLK(clk), .D(q[4]), .RESET_B(rst_n), .Q(q[5]));
 sky130_fd_sc_hd__dfrtp_1 bit6 (.CLK(clk), .D(q[5]), .RESET_B(rst_n), .Q(q[6]));
 sky130_fd_sc_hd__dfrtp_1 bit7 (.CLK(clk), .D(q[6]), .RESET_B(rst_n), .Q(q[7]));
endmodule
