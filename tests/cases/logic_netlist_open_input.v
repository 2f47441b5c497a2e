/* gate netlist with the cases that the converter must handle */
module range_ctrl (clk,
    data_valid,
    range,
    range_sel,
    rst_n);
 input clk;
 output data_valid;
 output range;
 input range_sel;
 input rst_n;

 wire net1;
 wire net2;
 wire \sync[0] ;
 wire high;

 sg13g2_tiehi tie (.L_HI(high));
 sg13g2_dfrbp_1 \sync[0]$_DFF_PN0_  (.CLK(clk),
    .D(range_sel),
    .Q(\sync[0] ),
    .Q_N(),
    .RESET_B(rst_n));
 sg13g2_dfrbpq_1 hold (.CLK(clk), .Q(net1), .RESET_B(high));
 sg13g2_dfrbpq_1 valid (.CLK(clk), .D(1'b1), .Q(net2), .RESET_B(rst_n));
 sg13g2_antennanp ANTENNA_1 (.A(range_sel));
 sg13g2_fill_2 FILLER_0_1 ();
 sg13g2_decap_4 FILLER_0_2 ();
 // outputs through assign
 assign range = net1;
 assign data_valid = net2;
endmodule
