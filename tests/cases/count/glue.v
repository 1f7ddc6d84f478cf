// clkmon glue cut down to the core and three kit cells, one of them the kit's tdc_buf_1
module clkmon(ref_clk, rst_n, dco_en, dco_trim, tdc_sel, tdc_start, dco_out, tdc_sense);
  input ref_clk;
  input rst_n;
  input dco_en;
  input [3:0] dco_trim;
  input tdc_sel;
  input tdc_start;
  output dco_out;
  output tdc_sense;
  wire dco_div2;
  wire [15:0] sample;
  wire sense;
  clkmon_core core (
    .dco_div2(dco_div2),
    .dco_en(dco_en),
    .dco_trim(dco_trim),
    .ref_clk(ref_clk),
    .sample(sample),
    .tdc_sel(tdc_sel),
    .tdc_start(tdc_start)
  );
  sky130_fd_sc_hd__buf_2 dco_out_buf (.A(dco_div2), .X(dco_out));
  sky130_fd_sc_hd__buf_1 sense_buf (.A(sample[0]), .X(sense));
  sky130_fd_sc_hd__dfrtp_1 sense_reg (.CLK(ref_clk), .D(sense), .RESET_B(rst_n), .Q(tdc_sense));
endmodule
