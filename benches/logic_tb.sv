// Self-checking bench of dac_logic around the real-number model of the analog core

`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD = 50.0;
    localparam int RUNS = 50;

    // done on the 61st clock of the sequence, which begins two clocks after release
    localparam int DONE_EDGE = 63;
    localparam int DONE_LIMIT = 100;
    localparam int AFTER_DONE = 150;

    // the integrator runs from int_rst falling at a rising edge to the strobe on the falling edge
    localparam real INTEGRATION = PERIOD / 2 * 1e-9;

    // seeded errors
    localparam real TAP_ERROR = 0.06;
    localparam real STEP_ERROR = 0.25;
    localparam real BRANCH_ERROR = 0.01;
    localparam real OFFSET = 4e-3;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        din = 1'b0;
    logic        cmp_random = 1'b0;
    logic        cmp_forced = 1'b0;
    logic [5:0]  d;
    logic [29:0] trim;
    logic [5:0]  cal;
    logic [2:0]  ref_en;
    logic        int_rst, cmp_en, done;
    logic        model_cmp;
    real         vout;

    wire cmp = cmp_forced ? cmp_random : model_cmp;

    dac_logic dut (.clk, .rst_n, .din, .cmp, .d, .trim, .cal, .ref_en, .int_rst, .cmp_en, .done);

    dac_model model (.clk, .d, .trim, .cal, .ref_en, .int_rst, .cmp_en, .cmp(model_cmp), .vout);

    always #(PERIOD / 2) clk = ~clk;

    function automatic int units(input int tap);
        case (tap)
            0, 5:    return 16;
            1, 4:    return 79;
            default: return 156;
        endcase
    endfunction

    // taps of a pair share the branch of their weight
    function automatic int branch(input int tap);
        return tap < 3 ? tap : 5 - tap;
    endfunction

    // random numbers: xorshift32 with fixed seeds
    function automatic int unsigned xorshift(input int unsigned state);
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return state;
    endfunction

    int unsigned state;
    int unsigned din_state;

    function automatic real uniform();
        state = xorshift(state);
        return 2.0 * (state / 4294967296.0) - 1.0;
    endfunction

    function automatic int below(input int limit);
        state = xorshift(state);
        return state % limit;
    endfunction

    // din leaves its register 3 ns after the rising edge; we keep what each edge took
    logic [5:0] din_taken = '0;
    always @(posedge clk) begin
        din_taken = {din_taken[4:0], din};
        #3;
        din_state = xorshift(din_state);
        din = din_state[16];
    end

    // edges of the controller's gated clock, at the kit gate's output
    int gated_edges = 0;
    always @(dut.controller_gate.GCLK) gated_edges++;

    // checks
    int failures = 0;
    int checks = 0;
    int run;
    string figure;

    task automatic check(input bit good, input string what);
        checks++;
        if (!good) begin
            failures++;
            $display("FAIL run %0d at %0.1f ns: %s", run, $realtime, what);
        end
    endtask

    function automatic int code_of(input int tap);
        return trim[5 * tap +: 5];
    endfunction

    function automatic bit codes_at_reset();
        for (int k = 0; k < 6; k++)
            if (trim[5 * k +: 5] !== 5'd16) return 0;
        return 1;
    endfunction

    task automatic check_reset_state(input string when);
        check(codes_at_reset(), $sformatf("%s: trim %h, every code must be 16", when, trim));
        check(cal === 6'b0, $sformatf("%s: cal %b, must be clear", when, cal));
        check(d === 6'b0, $sformatf("%s: d %b, must be clear", when, d));
        check(ref_en === 3'b111, $sformatf("%s: ref_en %b, every branch must be parked", when, ref_en));
        check(done === 1'b0, $sformatf("%s: done %b", when, done));
        check(cmp_en === 1'b0, $sformatf("%s: cmp_en %b", when, cmp_en));
        check(int_rst === 1'b1, $sformatf("%s: int_rst %b, the integrator must be held", when, int_rst));
    endtask

    // seeded tap currents, branches, integrator and comparator offset
    task automatic draw_analog();
        real error, level;
        for (int k = 0; k < 6; k++) begin
            error = TAP_ERROR * uniform();
            level = 0.92;
            for (int c = 0; c < 32; c++) begin
                model.tap_current[k][c] = units(k) * 0.5e-6 * (1.0 + error) * level;
                level += 0.005 * (1.0 + STEP_ERROR * uniform());
            end
        end
        for (int b = 0; b < 3; b++)
            model.branch_current[b] = units(b) * 0.5e-6 * (1.0 + BRANCH_ERROR * uniform());
        model.cint = 175e-15 * (1.0 + 0.2 * uniform());
        case (run)
            0:       model.comparator_offset = OFFSET;
            1:       model.comparator_offset = -OFFSET;
            2:       model.comparator_offset = 0.0;
            default: model.comparator_offset = OFFSET * uniform();
        endcase
    endtask

    // The code that the search must reach for tap k, from the model's own
    // currents: a trial bit stays when the tap less its branch, integrated on
    // cint over the half period, leaves ical no higher than the offset.
    function automatic int search_code(input int tap);
        int code, trial;
        real rise;
        code = 0;
        for (int b = 4; b >= 0; b--) begin
            trial = code | (1 << b);
            rise = (model.tap_current[tap][trial] - model.branch_current[branch(tap)]) * INTEGRATION / model.cint;
            if (!(rise > model.comparator_offset)) code = trial;
        end
        return code;
    endfunction

    // release in the low half of the clock, then count rising edges
    task automatic release_reset();
        @(negedge clk);
        #10 rst_n = 1'b1;
    endtask

    task automatic assert_reset(input string when);
        @(negedge clk);
        #10 rst_n = 1'b0;
        #1 check_reset_state({when, ", at once"});
        repeat (3) @(posedge clk);
        #1 check_reset_state({when, ", held over three clocks"});
    endtask

    // Edges 1 and 2 keep the reset values and edge 3 starts the trim of tap 0.
    task automatic check_start();
        for (int edge_count = 1; edge_count <= 3; edge_count++) begin
            @(posedge clk);
            #1;
            if (edge_count < 3) begin
                check(codes_at_reset() && cal === 6'b0 && d === 6'b0 && ref_en === 3'b111,
                      $sformatf("edge %0d after release: trim %h cal %b d %b ref_en %b, reset values expected",
                                edge_count, trim, cal, d, ref_en));
            end else begin
                check(cal === 6'b000001 && code_of(0) == 16,
                      $sformatf("edge 3 after release: cal %b code 0 %0d, the trim of tap 0 must start", cal, code_of(0)));
            end
        end
    endtask

    // Tap order[i] is trimmed from edge 10 i + 3 after release, with its
    // branch steered in from the falling edge after. The integrator is held
    // in the clock that sets a trial bit and released in the clock that
    // compares.
    function automatic int tap_in_order(input int position);
        case (position)
            0:       return 0;
            1:       return 5;
            2:       return 1;
            3:       return 4;
            4:       return 2;
            default: return 3;
        endcase
    endfunction

    task automatic check_sequence(input int edge_count);
        int tap;
        tap = tap_in_order((edge_count - 3) / 10);
        check(cal === 6'b1 << tap, $sformatf("edge %0d: cal %b, tap %0d expected", edge_count, cal, tap));
        check(cmp_en === 1'b1, $sformatf("edge %0d: cmp_en %b", edge_count, cmp_en));
        check(int_rst === ((edge_count - 3) % 2 == 0),
              $sformatf("edge %0d: int_rst %b", edge_count, int_rst));
        @(negedge clk);
        #1 check(ref_en === 3'b1 << branch(tap),
                 $sformatf("edge %0d: ref_en %b, branch of tap %0d expected", edge_count, ref_en, tap));
    endtask

    task automatic one_run();
        int done_edge, stop_after, edges_after_done;
        logic [29:0] final_trim;

        state = 32'h9e3779b9 ^ (run * 32'h85ebca6b + 1);
        din_state = 32'h2545f491 + run;
        draw_analog();
        assert_reset("reset from power-up");

        // every other run takes a reset in mid-calibration
        if (run % 2 == 1) begin
            stop_after = 3 + below(55);
            release_reset();
            repeat (stop_after) @(posedge clk);
            assert_reset($sformatf("reset at edge %0d of the calibration", stop_after));
        end

        release_reset();
        check_start();
        done_edge = 0;
        for (int edge_count = 4; edge_count <= DONE_LIMIT + 10 && done_edge == 0; edge_count++) begin
            @(posedge clk);
            #1;
            if (done === 1'b1) done_edge = edge_count;
            else if (edge_count < DONE_EDGE) check_sequence(edge_count);
        end
        check(done_edge == DONE_EDGE, $sformatf("done rose on edge %0d after release, expected %0d", done_edge, DONE_EDGE));
        check(done_edge > 0 && done_edge <= DONE_LIMIT,
              $sformatf("done not within %0d clocks of release (edge %0d)", DONE_LIMIT, done_edge));

        $display("run %0d: offset %0.2f mV, codes %0d %0d %0d %0d %0d %0d, search %0d %0d %0d %0d %0d %0d",
                 run, 1e3 * model.comparator_offset, code_of(0), code_of(1), code_of(2), code_of(3),
                 code_of(4), code_of(5), search_code(0), search_code(1), search_code(2), search_code(3),
                 search_code(4), search_code(5));
        for (int k = 0; k < 6; k++)
            check(code_of(k) == search_code(k), $sformatf("tap %0d: code %0d, search gives %0d", k, code_of(k), search_code(k)));

        // After done: codes frozen under random cmp, data in order, and the
        // controller's clock stopped from the falling edge that turns the
        // branches off.
        final_trim = trim;
        cmp_forced = 1'b1;
        for (int cycle = 0; cycle < AFTER_DONE; cycle++) begin
            @(negedge clk);
            #1 cmp_random = below(2);
            if (cycle == 0) edges_after_done = gated_edges;
            check(trim === final_trim, $sformatf("trim %h moved from %h after done", trim, final_trim));
            check(cal === 6'b0 && ref_en === 3'b0 && cmp_en === 1'b0 && done === 1'b1,
                  $sformatf("after done: cal %b ref_en %b cmp_en %b done %b", cal, ref_en, cmp_en, done));
            check(d === din_taken, $sformatf("d %b, din of the last six edges %b", d, din_taken));
        end
        check(gated_edges == edges_after_done,
              $sformatf("controller's clock: %0d edges in the %0d clocks after done, none expected",
                        gated_edges - edges_after_done, AFTER_DONE - 1));
        cmp_forced = 1'b0;
    endtask

    initial begin
        if (!$value$plusargs("figure=%s", figure)) figure = "failures";
        #1 model.output_resolution = 5e-9;
        for (run = 0; run < RUNS; run++) one_run();
        $display("runs = %0d", RUNS);
        $display("checks = %0d", checks);
        $display("%s = %0d", figure, failures);
        $finish;
    end

endmodule
