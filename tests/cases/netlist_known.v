// a three-bit ring counter in the form of the flow's final netlist
module pulse_counter (clk,
    count,
    done,
    rst_n);
 input clk;
 output [2:0] count;
 output done;
 input rst_n;

 wire net1;
 wire \state[0] ;
 wire \state[1] ;
 wire _0_;
 wire clknet_0_clk;

 sg13g2_buf_4 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_dfrbpq_1 \state[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(_0_),
    .Q(\state[0] ),
    .CLK(clknet_0_clk));
 sg13g2_dfrbpq_1 \state[1]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(\state[0] ),
    .Q(\state[1] ),
    .CLK(clknet_0_clk));
 /* the last stage feeds back inverted */
 sg13g2_nand2b_1 _1_ (.B(net1),
    .A_N(\state[1] ),
    .Y(_0_));
 sg13g2_tiehi _2_ (.L_HI(net1));
 sg13g2_buf_1 output1 (.A(\state[0] ),
    .X(count[0]));
 sg13g2_buf_1 output2 (.A(\state[1] ),
    .X(count[1]));
 sg13g2_inv_1 output3 (.A(_0_),
    .Y(count[2]));
 sg13g2_and2_1 _3_ (.A(\state[1] ),
    .B(\state[0] ),
    .X(done));
endmodule
