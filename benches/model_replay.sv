// Replays the transistor run's bits and trim codes on dac_model and records its output.

`timescale 1ns / 1ps

module model_replay;

    logic        clk = 1'b1;
    logic [5:0]  d = '0;
    logic [29:0] trim = '0;
    logic [5:0]  cal = '0;
    logic [2:0]  ref_en = '0;
    logic        int_rst = 1'b1;
    logic        cmp_en = 1'b0;
    logic        cmp;
    logic        wide = 1'b0;
    real         vout;
    real         aout;

    dac_model dut (.*);

    localparam int MAX_EDGES = 4096;

    real    edge_time [0:MAX_EDGES-1];
    logic   edge_bit [0:MAX_EDGES-1];
    int     edges = 0;
    real    period = 0.0;
    int     waveform = 0;

    // stimulus: "period ns", "code tap value", "edge ns bit"
    task automatic read_stimulus(input string path);
        int file, count, tap, value;
        string line, keyword, field1, field2;
        real time_ns;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model_replay: can't open %s", path);
        while ($fgets(line, file)) begin
            count = $sscanf(line, "%s %s %s", keyword, field1, field2);
            if (count <= 0) continue;
            if (keyword == "period" && count == 2)
                void'($sscanf(field1, "%g", period));
            else if (keyword == "code" && count == 3) begin
                void'($sscanf(field1, "%d", tap));
                void'($sscanf(field2, "%d", value));
                if (tap < 0 || tap > 5 || value < 0 || value > 31)
                    $fatal(1, "model_replay: bad code line: %s", line);
                trim[5 * tap +: 5] = value;
            end else if (keyword == "edge" && count == 3) begin
                if (edges == MAX_EDGES) $fatal(1, "model_replay: more than %0d edges", MAX_EDGES);
                void'($sscanf(field1, "%g", time_ns));
                void'($sscanf(field2, "%d", value));
                edge_time[edges] = time_ns;
                edge_bit[edges] = value[0];
                edges++;
            end else
                $fatal(1, "model_replay: can't read: %s", line);
        end
        $fclose(file);
        if (period <= 0.0 || edges < 2) $fatal(1, "model_replay: no period or too few edges in %s", path);
    endtask

    always @(dut.output_updated)
        if (waveform != 0) $fdisplay(waveform, "%.6e %.9e", $realtime * 1e-9, vout);

    initial begin
        string parameters, stimulus, record;
        if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "model_replay: no +parameters");
        if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "model_replay: no +stimulus");
        if (!$value$plusargs("waveform=%s", record)) $fatal(1, "model_replay: no +waveform");
        read_stimulus(stimulus);
        dut.load_parameters(parameters);
        $display("model_notch_db = %.6g", dut.notch_db());
        waveform = $fopen(record, "w");
        if (waveform == 0) $fatal(1, "model_replay: can't write %s", record);
        $fdisplay(waveform, "time vout");

        // the register shifts at each rising edge, the taps take it at the falling edge
        for (int n = 0; n < edges; n++) begin
            #(edge_time[n] - period / 2 - $realtime);
            clk = 1'b1;
            #0.3 d = {d[4:0], edge_bit[n]};
            #(edge_time[n] - $realtime);
            clk = 1'b0;
        end
        #(period / 2) clk = 1'b1;
        #(period / 2 - 0.5);
        $fdisplay(waveform, "%.6e %.9e", $realtime * 1e-9, vout);
        $fclose(waveform);
        waveform = 0;
        $finish;
    end

endmodule
