/* Hand-written gate netlist with the synthesiser's forms: scrambled pin order, escaped names, bits */
module trim_ctrl(clk, csb, sdi, rst_n, por_n, sdo, code);
  input clk;
  input csb;
  input sdi;
  input rst_n;
  input por_n;
  output sdo;
  output [4:0] code;
  wire \frame[0] ;
  wire _01_;
  wire [1:0] sync;
  sky130_fd_sc_hd__dfrtp_1 _10_ (
    .Q(code[0]),
    .RESET_B(rst_n),
    .D(sdi),
    .CLK(clk)
  );
  sky130_fd_sc_hd__inv_1 _11_ (
    .A(code[0]),
    .Y(_01_)
  );
  sky130_fd_sc_hd__dfrtn_1 \frame_reg[0]  (
    .RESET_B(por_n),
    .Q(sync[1]),
    .D(1'b1),
    .CLK_N(clk)
  );
  sky130_fd_sc_hd__nor2_1 _12_ (
    .Y(sdo),
    .B(1'b0),
    .A(csb),
    .VPWR(1'b1)
  );
  sky130_fd_sc_hd__buf_1 _13_ (
    .X(code[4]),
    .A(sdi)
  );
  sky130_fd_sc_hd__inv_1 _14_ (
    .A(\frame[0] ),
    .Y(code[2])
  );
  assign code[1] = _01_;
  assign code[3] = sync[1];
endmodule
