// a cut-down structural core, as the joined netlist of make synth holds it
module clkmon_core (
    input wire dco_en,
    input wire trim,
    input wire tdc_start,
    input wire ref_clk,
    output wire sample0
);
    wire en_n;
    wire [1:0] ring;
    wire tap0;

    (* keep *) sky130_fd_sc_hd__inv_1 en_inv (.A(dco_en), .Y(en_n));
    (* keep *) dco_nand2b_1 stage0 (.A_N(en_n), .B(ring[1]), .Y(ring[0]));
    (* keep *) dco_inv_1 stage1 (.A(ring[0]), .Y(ring[1]));
    (* keep *) dco_tinv_1 trim0 (.A(ring[0]), .EN(trim), .Z(ring[1]));
    (* keep *) tdc_buf_1 tap_buf0 (.A(tdc_start), .X(tap0));
    (* keep *) tdc_dff_1 sampler0 (.D(tap0), .CLK(ref_clk), .Q(sample0));
endmodule
