// =============================================================================
// modulator_tb.sv  loop model testbench, one output line a cycle
// =============================================================================

`timescale 1ns / 1fs

module modulator_tb;

    // -------------------------------------------------------------------------
    // Parameters, in the order benches/model_run.py writes them
    // -------------------------------------------------------------------------
    real period_s, full_scale_v, rin_ohm, c1_f, r2_ohm, c2_f, rs_ohm, cq_f;
    real ota1_dc_gain, ota1_ugbw_hz, ota1_swing_v, ota2_dc_gain, ota2_ugbw_hz, ota2_swing_v;
    real decision_delay_s, input_delay_s, dac_delay_s, noise_v_rthz, seed;
    real dac1_unit_a [0:6];
    real dac2_unit_a [0:6];
    real eld_unit_a  [0:6];
    real offset_v    [0:6];

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    real cycles, dc_v, sine_dbfs, frequency_hz, test_cycles;
    real burst_start, burst_cycles, burst_dbfs;

    // -------------------------------------------------------------------------
    // Loop
    // -------------------------------------------------------------------------
    real        vin      = 0.0;
    real        tone_sin = 0.0;
    real        tone_cos = 0.0;
    logic       test;
    logic       clk;
    real        step_start_ns, step_mid_ns, out1_v, out2_v;
    logic [6:0] dout;

    modulator_loop loop (
        .vin(vin), .tone_sin(tone_sin), .tone_cos(tone_cos), .test(test), .clk(clk),
        .step_start_ns(step_start_ns), .step_mid_ns(step_mid_ns), .dout(dout),
        .out1_v(out1_v), .out2_v(out2_v));

    // -------------------------------------------------------------------------
    // Reading
    // -------------------------------------------------------------------------
    integer file;
    string  file_name;

    task automatic take(input string name, output real value);
        string key;
        integer count;
        count = $fscanf(file, "%s %g", key, value);
        if (count != 2 || key != name)
            $fatal(1, "%s: expected %s and a number, found '%s' (%0d fields read)",
                   file_name, name, key, count);
    endtask

    task automatic open_file(input string plusarg);
        if (!$value$plusargs({plusarg, "=%s"}, file_name))
            $fatal(1, "no +%s=FILE", plusarg);
        file = $fopen(file_name, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", file_name);
    endtask

    task automatic close_file();
        string rest;
        if ($fscanf(file, "%s", rest) == 1)
            $fatal(1, "%s: unexpected '%s' after the last entry", file_name, rest);
        $fclose(file);
    endtask

    task read_params();
        open_file("params");
        take("period_s", period_s);
        take("full_scale_v", full_scale_v);
        take("rin_ohm", rin_ohm);
        take("c1_f", c1_f);
        take("r2_ohm", r2_ohm);
        take("c2_f", c2_f);
        take("rs_ohm", rs_ohm);
        take("cq_f", cq_f);
        for (int k = 0; k < 7; k++) take($sformatf("dac1_unit_a_%0d", k), dac1_unit_a[k]);
        for (int k = 0; k < 7; k++) take($sformatf("dac2_unit_a_%0d", k), dac2_unit_a[k]);
        for (int k = 0; k < 7; k++) take($sformatf("eld_unit_a_%0d", k), eld_unit_a[k]);
        take("ota1_dc_gain", ota1_dc_gain);
        take("ota1_ugbw_hz", ota1_ugbw_hz);
        take("ota1_swing_v", ota1_swing_v);
        take("ota2_dc_gain", ota2_dc_gain);
        take("ota2_ugbw_hz", ota2_ugbw_hz);
        take("ota2_swing_v", ota2_swing_v);
        for (int k = 0; k < 7; k++) take($sformatf("offset_v_%0d", k), offset_v[k]);
        take("decision_delay_s", decision_delay_s);
        take("input_delay_s", input_delay_s);
        take("dac_delay_s", dac_delay_s);
        take("noise_v_rthz", noise_v_rthz);
        take("seed", seed);
        close_file();
    endtask

    task automatic read_stimulus();
        open_file("stimulus");
        take("cycles", cycles);
        take("dc_v", dc_v);
        take("sine_dbfs", sine_dbfs);
        take("frequency_hz", frequency_hz);
        take("test_cycles", test_cycles);
        take("burst_start", burst_start);
        take("burst_cycles", burst_cycles);
        take("burst_dbfs", burst_dbfs);
        close_file();
        if (cycles < 1)
            $fatal(1, "%s: no cycles to run", file_name);
        setup_source();
    endtask

    task configure();
        loop.noise.configure(noise_v_rthz, $rtoi(seed));
        loop.integrator1.configure(rin_ohm, c1_f, ota1_dc_gain, ota1_ugbw_hz, ota1_swing_v);
        loop.integrator1.set_tone(2.0 * 3.14159265358979 * frequency_hz);
        loop.integrator2.configure(r2_ohm, c2_f, ota2_dc_gain, ota2_ugbw_hz, ota2_swing_v);
        loop.quantizer_node.configure(rs_ohm, cq_f);
        loop.input_switch.configure(input_delay_s);
        for (int k = 0; k < 7; k++) begin
            loop.dac1.set_unit(k, dac1_unit_a[k]);
            loop.dac2.set_unit(k, dac2_unit_a[k]);
            loop.eld_dac.set_unit(k, eld_unit_a[k]);
            loop.flash.set_offset(k, offset_v[k]);
        end
        loop.flash.set_full_scale(full_scale_v);
        loop.configure_timing(period_s, dac_delay_s, decision_delay_s);
    endtask

    // -------------------------------------------------------------------------
    // Source
    // -------------------------------------------------------------------------
    // The DC level is held over each step, and the tone goes to the first
    // integrator as its phase at the start of the step, which integrates it
    // exactly. The burst is switched on the middle of the step, since it
    // starts and ends on a clock edge. The values are in an array, which
    // Icarus reads much faster than real scalars.
    localparam int DC = 0, SINE = 1, BURST = 2, OMEGA = 3, BURST_FROM = 4, BURST_TO = 5, NOW = 6;
    localparam int LEVEL = 7;

    real wave [0:7];

    task setup_source();
        wave[DC]         = dc_v;
        wave[SINE]       = full_scale_v * 10.0 ** (sine_dbfs / 20.0);
        wave[BURST]      = full_scale_v * 10.0 ** (burst_dbfs / 20.0);
        wave[OMEGA]      = 2.0 * 3.14159265358979 * frequency_hz * 1.0e-9;
        wave[BURST_FROM] = burst_start * period_s * 1.0e9;
        wave[BURST_TO]   = (burst_start + burst_cycles) * period_s * 1.0e9;
        vin              = dc_v;
    endtask

    always @(step_mid_ns) begin
        wave[NOW] = step_mid_ns;
        if (wave[NOW] >= wave[BURST_FROM] && wave[NOW] < wave[BURST_TO])
            wave[LEVEL] = wave[BURST];
        else
            wave[LEVEL] = wave[SINE];
        wave[NOW] = wave[OMEGA] * step_start_ns;
        tone_sin  = wave[LEVEL] * $sin(wave[NOW]);
        tone_cos  = wave[LEVEL] * $cos(wave[NOW]);
    end

    // -------------------------------------------------------------------------
    // Record
    // -------------------------------------------------------------------------
    // The code on the line of a cycle is the one the DACs apply at its
    // sampling edge, so it was decided one cycle earlier.
    integer out;
    integer cycle = 0;

    initial begin
        string out_name;
        read_params();
        read_stimulus();
        if (!$value$plusargs("codes=%s", out_name))
            $fatal(1, "no +codes=FILE");
        out = $fopen(out_name, "w");
        if (out == 0)
            $fatal(1, "cannot write %s", out_name);
        $fdisplay(out, "cycle ones out1_v out2_v");
        test = test_cycles > 0;
        configure();
        loop.start();
    end

    always @(posedge clk) begin
        $fdisplay(out, "%0d %0d %.6e %.6e", cycle, $countones(dout), out1_v, out2_v);
        cycle += 1;
        if (cycle >= test_cycles)
            test <= 1'b0;
        if (cycle >= cycles) begin
            $fdisplay(out, "end %0d", cycle);
            $fclose(out);
            $finish;
        end
    end

endmodule
