// Real-number model of the captap analog core. Each tap sources its current at
// its trim code into sump, sumn or ical, as its latched bit and cal select, and
// the differential output is the transimpedance times sump - sumn plus an
// offset, reached through the amplifier's step response. ical integrates the cal
// taps against the steered reference branch for the comparator. The
// reconstruction stage turns that output into the pins' output (aout).

`timescale 1ns / 1ps

module dac_model (
    input  logic        clk,
    input  logic [5:0]  d,
    input  logic [29:0] trim,
    input  logic [5:0]  cal,
    input  logic [2:0]  ref_en,
    input  logic        int_rst,
    input  logic        cmp_en,
    input  logic        wide,
    output logic        cmp,
    output real         vout,
    output real         aout
);

    localparam int TAPS = 6;
    localparam int CODES = 32;
    localparam int STEP_POINTS = 1024;
    localparam int SETTLING_STEPS = 16;
    localparam int STEP_SHAPES = 3;
    localparam real UNIT_CURRENT = 0.5e-6;
    localparam int STAGE_MODES = 2;

    // parameters, nominal from time 0
    // A bench overwrites them after time 0, hierarchically or with load_parameters,
    // which reads lines of "name value", "name index value" or "name index index
    // value" in SI units.
    real tap_current [0:TAPS-1][0:CODES-1];
    real branch_current [0:2];
    real cint;
    real comparator_offset;
    real transimpedance;
    real output_offset;
    real output_common_mode;
    real step_interval;
    int  step_points;
    real step_amplitude [0:STEP_SHAPES-1];
    real step_response [0:STEP_SHAPES-1][0:STEP_POINTS-1];
    real output_resolution;

    // reconstruction stage
    dac_stage stage (.wide, .in(vout), .out(aout));

    // state
    logic [5:0] d_latched;
    logic [5:0] cal_latched;
    real        ical_voltage;
    real        ical_current;
    real        ical_time;
    logic       integrating;
    real        final_output;
    real        settled_output;
    real        step_time [0:SETTLING_STEPS-1];
    real        step_size [0:SETTLING_STEPS-1];
    int         step_shape [0:SETTLING_STEPS-1];
    real        step_blend [0:SETTLING_STEPS-1];
    int         settling;
    bit         started;
    bit         nominal_set;
    event       step_added;
    event       output_updated;

    function automatic int units(input int tap);
        case (tap)
            0, 5:    return 16;
            1, 4:    return 79;
            default: return 156;
        endcase
    endfunction

    // nominal values
    task automatic set_nominal();
        for (int k = 0; k < TAPS; k++)
            for (int c = 0; c < CODES; c++)
                tap_current[k][c] = units(k) * UNIT_CURRENT * (0.92 + 0.005 * c);
        branch_current[0] = 16 * UNIT_CURRENT;
        branch_current[1] = 79 * UNIT_CURRENT;
        branch_current[2] = 156 * UNIT_CURRENT;
        cint = 175e-15;
        comparator_offset = 0.0;
        transimpedance = 1600.0;
        output_offset = 0.0;
        output_common_mode = 0.5;
        output_resolution = 0.1e-9;

        // second order, damping 0.8 and 60 Mrad/s, settling to 1% in about 13 ns
        step_interval = 0.1e-9;
        step_points = 400;
        step_amplitude[0] = 0.05;
        step_amplitude[1] = 0.25;
        step_amplitude[2] = 0.8;
        for (int shape = 0; shape < STEP_SHAPES; shape++)
            for (int i = 0; i < step_points; i++)
                step_response[shape][i] = second_order_step(i * step_interval, 0.8, 6e8);
    endtask

    function automatic real second_order_step(input real t, input real damping, input real omega);
        real decay, ringing;
        decay = damping * omega;
        ringing = omega * $sqrt(1.0 - damping * damping);
        return 1.0 - $exp(-decay * t) * ($cos(ringing * t) + decay / ringing * $sin(ringing * t));
    endfunction

    initial begin
        set_nominal();
        nominal_set = 1;
    end

    function automatic real now();
        return $realtime * 1e-9;
    endfunction

    // Icarus 13 calls a variable part select unknown in $isunknown, so the code
    // is copied to a local first.
    function automatic real current(input int tap);
        logic [4:0] code;
        code = trim[5 * tap +: 5];
        if ($isunknown(code)) return 0.0;
        return tap_current[tap][code];
    endfunction

    // output in V per unit step of tap k, from sumn to sump
    function automatic real weight(input int tap);
        return 2.0 * transimpedance * current(tap);
    endfunction

    // notch at fs/2 below DC from the weights at the present codes
    function automatic real notch_db();
        real dc, nyquist;
        dc = 0.0;
        nyquist = 0.0;
        for (int k = 0; k < TAPS; k++) begin
            dc += weight(k);
            nyquist += (k % 2 ? -1.0 : 1.0) * weight(k);
        end
        // a perfect match reads as one part in 1e6, as in the Python measurement
        if (dc <= 0.0) return 0.0;
        if ($abs(nyquist) / dc < 1e-6) return 120.0;
        return -20.0 * $log10($abs(nyquist) / dc);
    endfunction

    // output path
    function automatic real target_output();
        real sump, sumn;
        sump = 0.0;
        sumn = 0.0;
        for (int k = 0; k < TAPS; k++)
            if (cal_latched[k] !== 1'b1) begin
                if (d_latched[k] === 1'b1) sump += current(k);
                else sumn += current(k);
            end
        return output_offset + transimpedance * (sump - sumn);
    endfunction

    // output steps
    // The output is a sum of steps, one at every change of its final value, each
    // following tables from a block run of the amplifier with its taps and loads.
    // A first-order fit misses the near-critically damped loop by several percent
    // of the step, and a large step slews where a small one does not, so there are
    // tables for three step sizes, blended by the size of each step.
    function automatic real table_at(input int shape, input int index, input real fraction);
        return step_response[shape][index]
               + fraction * (step_response[shape][index + 1] - step_response[shape][index]);
    endfunction

    // step of the given age, blended between shape and shape + 1
    function automatic real normalised_step(input real age, input int shape, input real blend);
        real position;
        int index;
        if (age <= 0.0) return 0.0;
        position = age / step_interval;
        if (position >= step_points - 1) return 1.0;
        index = $rtoi(position);
        return (1.0 - blend) * table_at(shape, index, position - index)
               + blend * table_at(shape + 1, index, position - index);
    endfunction

    function automatic real output_at(input real t);
        real value;
        value = settled_output;
        for (int i = 0; i < settling; i++)
            value += step_size[i] * normalised_step(t - step_time[i], step_shape[i], step_blend[i]);
        return value;
    endfunction

    // the pair of shapes around a step's size, and the weight of the larger
    task automatic choose_shape(input real size, output int shape, output real blend);
        real magnitude;
        magnitude = size < 0.0 ? -size : size;
        shape = 0;
        while (shape < STEP_SHAPES - 2 && magnitude > step_amplitude[shape + 1]) shape++;
        blend = (magnitude - step_amplitude[shape]) / (step_amplitude[shape + 1] - step_amplitude[shape]);
        if (blend < 0.0) blend = 0.0;
        if (blend > 1.0) blend = 1.0;
    endtask

    // steps older than the table are folded into the settled output
    task automatic retire_steps(input real t);
        int kept;
        kept = 0;
        for (int i = 0; i < settling; i++)
            if (t - step_time[i] >= (step_points - 1) * step_interval)
                settled_output += step_size[i];
            else begin
                step_time[kept] = step_time[i];
                step_size[kept] = step_size[i];
                step_shape[kept] = step_shape[i];
                step_blend[kept] = step_blend[i];
                kept++;
            end
        settling = kept;
    endtask

    task automatic update_output();
        real target;
        if (!nominal_set) return;
        target = target_output();
        if (!started) begin
            settled_output = target;
            final_output = target;
            started = 1;
            return;
        end
        if (target == final_output) return;
        retire_steps(now());
        if (settling == SETTLING_STEPS)
            $fatal(1, "dac_model: more than %0d steps settle at once", SETTLING_STEPS);
        step_time[settling] = now();
        step_size[settling] = target - final_output;
        choose_shape(step_size[settling], step_shape[settling], step_blend[settling]);
        settling++;
        final_output = target;
        ->step_added;
    endtask

    // The loop steps at output_resolution while a step settles and sleeps otherwise.
    initial begin
        wait (started);
        forever begin
            retire_steps(now());
            vout = output_at(now());
            ->output_updated;
            if (settling == 0) @(step_added);
            else #(output_resolution * 1e9);
        end
    end

    // calibration path
    function automatic real ical_net_current();
        real total;
        total = 0.0;
        for (int k = 0; k < TAPS; k++)
            if (cal_latched[k] === 1'b1) total += current(k);
        if (ref_en != 3'b111)
            for (int b = 0; b < 3; b++)
                if (ref_en[b] === 1'b1) total -= branch_current[b];
        return total;
    endfunction

    // brings ical up to now with the current of the last interval, then takes the new one
    task automatic update_ical();
        if (integrating) ical_voltage += ical_current * (now() - ical_time) / cint;
        else ical_voltage = 0.0;
        ical_time = now();
        integrating = (int_rst === 1'b0);
        ical_current = ical_net_current();
    endtask

    initial begin
        ical_voltage = 0.0;
        ical_current = 0.0;
        ical_time = 0.0;
        integrating = 0;
        cmp = 1'b0;
        d_latched = '0;
        cal_latched = '0;
    end

    // taps and comparator on the falling edge
    always @(negedge clk) begin
        update_ical();
        if (cmp_en === 1'b1) cmp <= (ical_voltage > comparator_offset);
        d_latched = d;
        cal_latched = cal;
        update_ical();
        update_output();
    end

    always @(trim, ref_en, int_rst) begin
        update_ical();
        update_output();
    end

    initial begin
        wait (nominal_set);
        #0 update_output();
    end

    // parameter file
    task automatic load_parameters(input string path);
        int file, count, line_number, first, second, read, stage_given;
        string line, name, field1, field2, field3, extra;
        real value;
        wait (nominal_set);
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "dac_model: can't open %s", path);
        line_number = 0;
        stage_given = 0;
        while ($fgets(line, file)) begin
            line_number++;
            count = $sscanf(line, "%s %s %s %s %s", name, field1, field2, field3, extra);
            if (count <= 0 || name.substr(0, 0) == "#") continue;
            first = -1;
            second = -1;
            case (count)
                2: read = $sscanf(field1, "%g", value);
                3: read = $sscanf(field1, "%d", first) + $sscanf(field2, "%g", value);
                4: read = $sscanf(field1, "%d", first) + $sscanf(field2, "%d", second)
                          + $sscanf(field3, "%g", value);
                default: read = -1;
            endcase
            if (read != count - 1 || (count >= 3 && first < 0) || (count == 4 && second < 0))
                $fatal(1, "dac_model: %s:%0d: can't read %s", path, line_number, line);
            if (!set_parameter(name, first, second, value))
                $fatal(1, "dac_model: %s:%0d: no parameter %s with %0d indices", path, line_number, name, count - 2);
            if (name.substr(0, 5) == "stage_") stage_given++;
        end
        $fclose(file);
        // The stage's parameters come as a set from one block run, so a file with
        // only some of them must not fall back on the nominal rest.
        if (stage_given != 0 && stage_given != 3 * STAGE_MODES)
            $fatal(1, "dac_model: %s: %0d of the stage's %0d parameters", path, stage_given, 3 * STAGE_MODES);
        if (step_points < 2 || step_points > STEP_POINTS)
            $fatal(1, "dac_model: %s: step_points %0d outside 2 to %0d", path, step_points, STEP_POINTS);
        update_output();
        update_ical();
    endtask

    function automatic bit set_parameter(input string name, input int first, input int second, input real value);
        if (second >= 0) begin
            if (name == "tap_current" && first < TAPS && second < CODES)
                tap_current[first][second] = value;
            else if (name == "step_response" && first < STEP_SHAPES && second < STEP_POINTS)
                step_response[first][second] = value;
            else return 0;
        end else if (first >= 0) begin
            if (name == "branch_current" && first < 3) branch_current[first] = value;
            else if (name == "step_amplitude" && first < STEP_SHAPES) step_amplitude[first] = value;
            else if (name == "stage_w0" && first < STAGE_MODES) stage.w0[first] = value;
            else if (name == "stage_q" && first < STAGE_MODES) stage.q[first] = value;
            else if (name == "stage_gain" && first < STAGE_MODES) stage.gain[first] = value;
            else return 0;
        end else if (name == "cint") cint = value;
        else if (name == "comparator_offset") comparator_offset = value;
        else if (name == "transimpedance") transimpedance = value;
        else if (name == "output_offset") output_offset = value;
        else if (name == "output_common_mode") output_common_mode = value;
        else if (name == "step_interval") step_interval = value;
        else if (name == "step_points") step_points = $rtoi(value);
        else if (name == "output_resolution") output_resolution = value;
        else return 0;
        return 1;
    endfunction

endmodule


// The reconstruction stage as a second-order low-pass,
//   y'' + (w0 / Q) y' + w0^2 y = gain w0^2 u,
// integrated by the trapezoidal rule on a fixed step. The wide pin chooses the
// waveform mode's w0, Q and gain (index 1) over the audio mode's (index 0).

module dac_stage (
    input  logic wide,
    input  real  in,
    output real  out
);

    localparam int MODES = 2;

    // nominal: Butterworth at 420 kHz and 2 MHz, unity gain
    real w0 [0:MODES-1] = '{2.0 * 3.14159265358979 * 420e3, 2.0 * 3.14159265358979 * 2e6};
    real q [0:MODES-1] = '{0.7071, 0.7071};
    real gain [0:MODES-1] = '{1.0, 1.0};
    // 2 ns keeps w0 h at 0.025 in the waveform mode
    real step = 2e-9;

    real position, slope, previous_input;

    initial begin
        int mode;
        real h, forcing, spring, damping, slope_before;
        position = 0.0;
        slope = 0.0;
        previous_input = 0.0;
        out = 0.0;
        forever begin
            #(step * 1e9);
            mode = (wide === 1'b1) ? 1 : 0;
            h = step;
            spring = w0[mode] ** 2 * h / 2;
            damping = w0[mode] / q[mode] * h / 2;
            forcing = gain[mode] * (previous_input + in);

            // y' at the step's end from the trapezoidal rule, y there eliminated
            slope_before = slope;
            slope = (slope * (1.0 - damping - spring * h / 2) + spring * (forcing - 2.0 * position))
                    / (1.0 + damping + spring * h / 2);
            position += h / 2 * (slope_before + slope);

            previous_input = in;
            out = position;
        end
    end

endmodule
