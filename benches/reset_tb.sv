// dac_logic with unknown inputs under reset: counts output bits that are X or Z

`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 50.0;

    logic        clk, rst_n, din, cmp;
    logic [5:0]  d;
    logic [29:0] trim;
    logic [5:0]  cal;
    logic [2:0]  ref_en;
    logic        int_rst, cmp_en, done;

    dac_logic dut (.clk, .rst_n, .din, .cmp, .d, .trim, .cal, .ref_en, .int_rst, .cmp_en, .done);

    wire [47:0] outputs = {d, trim, cal, ref_en, int_rst, cmp_en, done};

    int unknown_outputs = 0;
    int samples = 0;
    string phase = "";

    task automatic sample(input string where);
        samples++;
        for (int b = 0; b < $bits(outputs); b++)
            if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1) begin
                unknown_outputs++;
                $display("unknown output bit %0d (%s) = %b at %0.1f ns, %s", b, bit_name(b),
                         outputs[b], $realtime, where);
            end
    endtask

    function automatic string bit_name(input int b);
        if (b >= 42) return $sformatf("d[%0d]", b - 42);
        if (b >= 12) return $sformatf("trim[%0d]", b - 12);
        if (b >= 6)  return $sformatf("cal[%0d]", b - 6);
        if (b >= 3)  return $sformatf("ref_en[%0d]", b - 3);
        if (b == 2)  return "int_rst";
        if (b == 1)  return "cmp_en";
        return "done";
    endfunction

    // every output bit at every clock edge, a little after the edge
    always @(clk) if (phase != "") begin
        #1;
        sample(phase);
    end

    integer seed = 7;

    initial begin
        string figure;
        if (!$value$plusargs("figure=%s", figure)) figure = "unknown_outputs";
        clk = 1'bx;
        din = 1'bx;
        cmp = 1'bx;
        rst_n = 1'bx;

        // Power-up: rst_n falls at 1 ns, so the asynchronous branch sees an edge,
        // and every other input, the clock too, stays X for 20 clock periods. With
        // no clock edges here, the outputs are sampled every half period instead.
        #1 rst_n = 1'b0;
        repeat (40) begin
            #(PERIOD / 2);
            sample("reset held, clock X");
        end

        // clock running under reset with din and cmp still X
        clk = 1'b0;
        phase = "reset held, clock running";
        repeat (20) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
        end

        // Release in the low half of the clock with din and cmp known from
        // here on: the register passes an X on din by design.
        din = 1'b0;
        cmp = 1'b0;
        #(PERIOD / 4) rst_n = 1'b1;
        phase = "after release";
        #(PERIOD / 4);
        repeat (200) begin
            #(PERIOD / 2) clk = 1'b1;
            #3 din = $random(seed);
            #(PERIOD / 2 - 3) clk = 1'b0;
            cmp = $random(seed);
        end
        phase = "";
        #2;

        $display("samples = %0d", samples);
        $display("%s = %0d", figure, unknown_outputs);
        $finish;
    end

endmodule
