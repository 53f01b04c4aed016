// Real-number model of the modulator for Verilator: loop filter, flash and DAC around the chip's
// own OES logic, so the element selection is the chip's. The harness pulses rst_n once the
// parameter file is read and then ticks every edge of CLK. CLK falls delay_clocks after it rises,
// when the DAC latches take SEL, so its duty is the excess loop delay.

`timescale 1ns / 1ps

module korsense_model (
    input logic tick,
    input logic rst_n
);

    import model_parameters::*;

    localparam real CLOCK_HZ = 10.24e6;
    // input noise scale of the specification
    localparam real NOISE_SCALE_OHM = 10.0e3;
    localparam real TWO_PI = 6.283185307179586;
    // limit of the explicit op-amp loop
    localparam real GBW_STEP_LIMIT = 2.0;

    parameter_set_t settings;

    // stimulus and run
    real         input_dc_a;
    real         input_amplitude_a;
    longint      input_cycles;
    longint      record_points;
    longint      settle_clocks;
    logic [63:0] noise_seed;
    int          steps;
    int          delay_steps;
    real         step_s;
    real         noise_sigma_a;
    real         flicker_sigma_a [FLICKER_SECTIONS];
    longint      tick_limit;
    int          codes_file;
    int          samples_file;
    int          waveform_file;

    // DAC selection forced from a file, one hex byte for each falling edge, with the flash's
    // decisions left out of the loop
    localparam int MAX_FORCED = 4096;
    logic [7:0]  forced_select [MAX_FORCED];
    int          forced_count;

    initial begin
        string codes_path;
        string samples_path;

        read_file(plusarg_text("parameters"), settings);
        check(settings);

        input_dc_a        = plusarg_real("input_dc_a");
        input_amplitude_a = plusarg_real("input_amplitude_a");
        record_points     = plusarg_count("record_points", 1, 64'd1 << 24);
        input_cycles      = plusarg_count("input_cycles", 0, record_points - 1);
        settle_clocks     = plusarg_count("settle_clocks", 0, 64'd1 << 24);
        noise_seed        = 64'(plusarg_count("noise_seed", 0, 64'd1 << 62));
        steps             = int'(plusarg_count("steps_per_clock", 64, 4096));
        codes_path        = plusarg_text("codes");

        // The DAC edge falls on a step: delay_clocks is rounded to the nearest one.
        step_s = 1.0 / (CLOCK_HZ * steps);
        delay_steps = int'($floor(settings.delay_clocks * steps + 0.5));
        if (delay_steps < 1 || delay_steps > steps - 1)
            $fatal(1, "model: delay_clocks = %g does not fall inside a clock of %0d steps", settings.delay_clocks,
                   steps);
        if (TWO_PI * settings.amp1_gbw_hz * step_s > GBW_STEP_LIMIT
            || TWO_PI * settings.amp2_gbw_hz * step_s > GBW_STEP_LIMIT)
            $fatal(1, "model: %0d steps a clock are too few for GBWs of %g and %g Hz", steps,
                   settings.amp1_gbw_hz, settings.amp2_gbw_hz);

        // input noise per step
        noise_sigma_a = settings.noise_v_rthz / NOISE_SCALE_OHM * $sqrt(CLOCK_HZ * steps / 2.0);

        // a section's spread from its density below the corner, L^2 fc pi / 2
        for (int k = 0; k < FLICKER_SECTIONS; k++)
            flicker_sigma_a[k] = settings.flicker_v_rthz[k] / NOISE_SCALE_OHM
                               * $sqrt(settings.flicker_hz[k] * TWO_PI / 4.0);
        tick_limit = 2 * (settle_clocks + record_points + 2);

        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0)
            $fatal(1, "model: cannot write %s", codes_path);

        // optional flash input record
        samples_file = 0;
        if ($value$plusargs("quantizer_input=%s", samples_path)) begin
            samples_file = $fopen(samples_path, "w");
            if (samples_file == 0)
                $fatal(1, "model: cannot write %s", samples_path);
        end
        // optional waveform of both integrators' outputs at every step
        waveform_file = 0;
        if ($value$plusargs("waveform=%s", samples_path)) begin
            waveform_file = $fopen(samples_path, "w");
            if (waveform_file == 0)
                $fatal(1, "model: cannot write %s", samples_path);
        end

        forced_count = 0;
        if ($value$plusargs("select=%s", samples_path))
            read_selection(samples_path);
        $display("steps_per_clock = %0d", steps);
        $display("delay_clocks_applied = %0.6f", real'(delay_steps) / steps);
    end

    function automatic void read_selection(string path);
        int file;
        string line;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: cannot open the selection file %s", path);
        while ($fgets(line, file) > 0) begin
            logic [7:0] value;
            line = trim(line);
            if (line.len() == 0)
                continue;
            if (forced_count == MAX_FORCED)
                $fatal(1, "model: %s holds more than %0d selections", path, MAX_FORCED);
            if (line.len() != 2 || $sscanf(line, "%h", value) != 1 || !is_hex(line[0]) || !is_hex(line[1]))
                $fatal(1, "model: %s line %0d is not a hex byte: %s", path, forced_count + 1, line);
            forced_select[forced_count] = value;
            forced_count++;
        end
        $fclose(file);
        if (forced_count == 0)
            $fatal(1, "model: %s holds no selection", path);
    endfunction

    function automatic bit is_hex(byte character);
        return (character >= "0" && character <= "9") || (character >= "a" && character <= "f")
            || (character >= "A" && character <= "F");
    endfunction

    // CLK and the steps to its next edge; the loop starts at rest on the first rising edge
    logic   clk;
    logic   started;
    int     segment_steps;
    longint tick_count;

    assign segment_steps = !started ? 0 : clk ? delay_steps : steps - delay_steps;

    always_ff @(edge tick or negedge rst_n) begin
        if (!rst_n) begin
            clk        <= 1'b0;
            started    <= 1'b0;
            tick_count <= 0;
        end else begin
            clk        <= !clk;
            started    <= 1'b1;
            tick_count <= tick_count + 1;
            if (tick_count > tick_limit)
                $fatal(1, "model: no end after %0d clock edges", tick_count);
        end
    end

    real dac_a;
    real v2;

    analog_loop loop (
        .tick              (tick),
        .rst_n             (rst_n),
        .segment_steps     (segment_steps),
        .step_s            (step_s),
        .settings          (settings),
        .input_dc_a        (input_dc_a),
        .input_amplitude_a (input_amplitude_a),
        .input_cycles      (input_cycles),
        .record_points     (record_points),
        .settle_clocks     (settle_clocks),
        .steps             (steps),
        .noise_sigma_a     (noise_sigma_a),
        .flicker_sigma_a   (flicker_sigma_a),
        .noise_seed        (noise_seed),
        .waveform_file     (waveform_file),
        .dac_a             (dac_a),
        .v2                (v2)
    );

    // quantizer, the chip's logic and the DAC
    logic [7:0]  thermometer;
    logic [11:0] logic_out;
    logic [3:0]  code;
    logic [7:0]  select;
    logic [7:0]  logic_select;
    longint      clock_index;

    flash_adc flash (
        .clk            (clk),
        .rst_n          (rst_n),
        .differential_v (2.0 * v2),
        .threshold_v    (settings.threshold_v),
        .thermometer    (thermometer)
    );

    korsense_logic oes_logic (
        .in_bus  ({rst_n, clk, thermometer}),
        .out_bus (logic_out)
    );

    assign {code, logic_select} = logic_out;

    // Falling edge n takes selection n of the file, and the last one once the file runs out.
    assign select = forced_count == 0 ? logic_select
                  : forced_select[clock_index <= 0 ? 0 : clock_index > longint'(forced_count) ? forced_count - 1
                                                                                               : int'(clock_index - 1)];

    current_dac dac (
        .clk     (clk),
        .rst_n   (rst_n),
        .select  (select),
        .unit_a  (settings.unit_a),
        .side_a  (dac_a)
    );

    // record; on a rising edge CODE still holds the clock before
    real    sampled_v;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clock_index <= 0;
            sampled_v   <= 0.0;
        end else begin
            clock_index <= clock_index + 1;
            sampled_v   <= 2.0 * v2;
            if (clock_index > settle_clocks && clock_index <= settle_clocks + record_points) begin
                $fdisplay(codes_file, "%0d", code);
                if (samples_file != 0)
                    $fdisplay(samples_file, "%.17g", sampled_v);
            end
            if (clock_index == settle_clocks + record_points) begin
                $fclose(codes_file);
                if (samples_file != 0)
                    $fclose(samples_file);
                if (waveform_file != 0)
                    $fclose(waveform_file);
                $finish;
            end
        end
    end

endmodule
