// dac_logic for ngspice's d_cosim: one input vector and one output vector.
// d_cosim maps the first node of a SPICE vector to the most significant bit, and
// its Icarus shim loses ports wider than 32 bits, so the outputs come as two
// 24-bit halves that the deck lists as one vector.

`timescale 1ns / 1ps

module dac_logic_cosim (
    input  logic [3:0]  in,         // clk rst_n din cmp
    output logic [23:0] out_high,   // done cmp_en int_rst ref_en[2:0] cal[5:0] trim[29:18]
    output logic [23:0] out_low     // trim[17:0] d[5:0]
);

    logic [5:0]  d;
    logic [29:0] trim;
    logic [5:0]  cal;
    logic [2:0]  ref_en;
    logic        int_rst, cmp_en, done;

    dac_logic logic_core (
        .clk(in[3]), .rst_n(in[2]), .din(in[1]), .cmp(in[0]),
        .d, .trim, .cal, .ref_en, .int_rst, .cmp_en, .done
    );

    assign {out_high, out_low} = {done, cmp_en, int_rst, ref_en, cal, trim, d};

endmodule
