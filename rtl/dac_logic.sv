// Shift register and successive-approximation trim controller of the captap DAC.
// Two clocks after reset release the controller trims the taps in the order 0, 5,
// 1, 4, 2, 3, five bits each and two clocks a bit: a clock that sets the trial bit
// while the integrator is held at vr, then a clock whose comparison is strobed on
// the falling edge and read at the next rising edge. done rises on the 61st clock
// of the sequence, when the reference branches and the comparator turn off. From
// then on the controller's clock is stopped by the kit's clock gate, and only the
// reset synchronizer and the shift register keep the free clock.

`timescale 1ns / 1ps

module dac_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        din,
    input  logic        cmp,
    output logic [5:0]  d,
    output logic [29:0] trim,
    output logic [5:0]  cal,
    output logic [2:0]  ref_en,
    output logic        int_rst,
    output logic        cmp_en,
    output logic        done
);

    localparam logic [4:0] TRIM_RESET = 5'd16;

    // ref_en: all ones keeps every reference branch running into its park
    // node, one-hot steers one branch into ical, zero turns them off
    localparam logic [2:0] REF_PARK = 3'b111;

    // reset: asserted at once by rst_n, released two clocks later
    // Only rst_n clears the registers. While held they keep their reset
    // values, because the flow's front end takes no second term in an
    // asynchronous reset branch.
    logic [1:0] rst_sync;
    logic       held;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};

    assign held = ~rst_sync[1];

    // data shift register, newest bit on tap 0
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)     d <= '0;
        else if (!held) d <= {d[4:0], din};

    // calibration order: position 0..5 maps to taps 0, 5, 1, 4, 2, 3
    function automatic logic [2:0] tap_at(input logic [2:0] position);
        case (position)
            3'd0:    return 3'd0;
            3'd1:    return 3'd5;
            3'd2:    return 3'd1;
            3'd3:    return 3'd4;
            3'd4:    return 3'd2;
            default: return 3'd3;
        endcase
    endfunction

    // controller clock
    // The kit's integrated gate latches its enable while clk is low, which keeps
    // glitches off the gated clock. The gate is open from reset until done, and
    // rst_n clears done at once, so a new reset restarts the calibration.
    logic clk_controller;

    sg13g2_lgcp_1 controller_gate (.CLK(clk), .GATE(~done), .GCLK(clk_controller));

    logic       busy;
    logic [2:0] position;
    logic [2:0] bit_index;
    logic       integrate;
    logic [4:0] code [6];
    logic [2:0] ref_next;

    wire [2:0] tap = tap_at(position);

    always_ff @(posedge clk_controller or negedge rst_n)
        if (!rst_n) begin
            busy      <= 1'b0;
            done      <= 1'b0;
            position  <= '0;
            bit_index <= 3'd4;
            integrate <= 1'b0;
            int_rst   <= 1'b1;
            cmp_en    <= 1'b0;
            cal       <= '0;
            ref_next  <= REF_PARK;
            for (int k = 0; k < 6; k++) code[k] <= TRIM_RESET;
        end else if (held) begin
            // keep the reset values
        end else if (!busy && !done) begin
            // first clock after release: tap 0 joins ical with its first trial
            busy      <= 1'b1;
            cmp_en    <= 1'b1;
            cal[0]    <= 1'b1;
            ref_next  <= 3'b001;
            code[0]   <= 5'b10000;
        end else if (busy && !integrate) begin
            int_rst   <= 1'b0;
            integrate <= 1'b1;
        end else if (busy) begin
            // a high cmp means the tap outran its reference: drop the trial bit
            integrate <= 1'b0;
            int_rst   <= 1'b1;
            if (cmp) code[tap][bit_index] <= 1'b0;
            if (bit_index != 0) begin
                bit_index <= bit_index - 3'd1;
                code[tap][bit_index - 3'd1] <= 1'b1;
            end else if (position != 3'd5) begin
                position  <= position + 3'd1;
                bit_index <= 3'd4;
                cal[tap]  <= 1'b0;
                cal[tap_at(position + 3'd1)] <= 1'b1;
                code[tap_at(position + 3'd1)] <= 5'b10000;
                ref_next  <= 3'b001 << ((position + 3'd1) >> 1);
            end else begin
                busy      <= 1'b0;
                done      <= 1'b1;
                cmp_en    <= 1'b0;
                cal       <= '0;
                ref_next  <= '0;
            end
        end

    // reference branches switch on the falling edge, with the taps' cal latches
    // The falling edge right after done still passes the gate and turns them off.
    always_ff @(negedge clk_controller or negedge rst_n)
        if (!rst_n) ref_en <= REF_PARK;
        else        ref_en <= ref_next;

    always_comb
        for (int k = 0; k < 6; k++) trim[5*k +: 5] = code[k];

endmodule
