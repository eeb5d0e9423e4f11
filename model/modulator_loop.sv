// =============================================================================
// modulator_loop.sv  second-order CT modulator loop, real-number model
// =============================================================================

`timescale 1ns / 1fs

module modulator_loop (
    input  real        vin,          // differential input, held over each step
    input  real        tone_sin,     // a sin(w t) of the input tone at the start of the step
    input  real        tone_cos,     // a cos(w t) of the same
    input  logic       test,
    output logic       clk,          // the buffered clock, which the comparators sample on
    output real        step_start_ns,
    output real        step_mid_ns,
    output logic [6:0] dout,         // retimed code driving the three DACs
    output real        out1_v,       // first integrator, differential
    output real        out2_v        // second integrator, differential
);

    localparam int STEPS = 64;       // integration steps a clock period
    localparam logic [1:0] WHOLE = 2'd0, FIRST = 2'd1, SECOND = 2'd2;

    // -------------------------------------------------------------------------
    // Signals
    // -------------------------------------------------------------------------
    logic       draw    = 1'b0;      // toggles as a step begins
    logic       go      = 1'b0;      // toggles as it ends
    logic [1:0] part    = WHOLE;     // whole step, or a part of the split one
    logic       strobe  = 1'b0;
    logic       started = 1'b0;
    real        noise_v, out1_mean, out2_mean, node_v, node_mean, latch_v;
    real        idac1, idac2, ield;
    logic       int1_done, int2_done, node_done, step_done;
    logic [6:0] cmp;

    // -------------------------------------------------------------------------
    // Loop filter
    // -------------------------------------------------------------------------
    input_noise noise (.draw(draw), .part(part), .vout(noise_v));

    wire real vsum = vin + noise_v;

    integrator integrator1 (
        .go(go), .part(part), .vin(vsum), .tone_sin(tone_sin), .tone_cos(tone_cos), .idac(idac1),
        .vout(out1_v), .vmean(out1_mean), .done(int1_done));

    integrator integrator2 (
        .go(int1_done), .part(part), .vin(out1_mean), .tone_sin(0.0), .tone_cos(0.0), .idac(idac2),
        .vout(out2_v), .vmean(out2_mean), .done(int2_done));

    rs_node quantizer_node (
        .go(int2_done), .part(part), .vin(out2_mean), .idac(ield),
        .vout(node_v), .vmean(node_mean), .done(node_done));

    series_switch input_switch (
        .go(node_done), .part(part), .vin(node_mean), .vout(latch_v), .done(step_done));

    // -------------------------------------------------------------------------
    // Quantizer and DACs
    // -------------------------------------------------------------------------
    // The offsets left after trim are set directly, so every trim code is 7
    // with HALF, which adds nothing.
    quantizer flash (
        .vin(latch_v), .clk(clk), .test(test), .half(1'b1), .trim({7{4'd7}}), .cmp(cmp));

    dac_driver driver (
        .cmp(cmp), .clk(clk), .test(test), .strobe(strobe), .dout(dout));

    current_dac dac1    (.code(dout), .current_a(idac1));
    current_dac dac2    (.code(dout), .current_a(idac2));
    current_dac eld_dac (.code(dout), .current_a(ield));

    // -------------------------------------------------------------------------
    // Timing
    // -------------------------------------------------------------------------
    // Step lengths are whole femtoseconds. The step that holds the DAC
    // switching instant is split there, so the DAC currents change only on a
    // step boundary. Time runs from the rising edge of the buffered clock,
    // and the DAC switches half a period and dac_delay_s after it.
    integer split_step;
    real    span_ns [0:2];

    task configure_timing(input real period_s, input real dac_delay_s, input real decision_delay_s);
        integer period_fs, step_fs, switch_fs, first_fs;
        period_fs = $rtoi(period_s * 1.0e15 + 0.5);
        if (period_fs % STEPS != 0)
            $fatal(1, "a clock period of %0d fs is not %0d whole fs steps", period_fs, STEPS);
        step_fs    = period_fs / STEPS;
        switch_fs  = period_fs / 2 + $rtoi(dac_delay_s * 1.0e15 + 0.5);
        split_step = switch_fs / step_fs;
        first_fs   = switch_fs - split_step * step_fs;
        if (switch_fs <= period_fs / 2 || split_step >= STEPS)
            $fatal(1, "the DAC must switch after the falling edge and within the cycle");

        span_ns[WHOLE]  = step_fs * 1.0e-6;
        span_ns[FIRST]  = first_fs * 1.0e-6;
        span_ns[SECOND] = (step_fs - first_fs) * 1.0e-6;
        noise.set_steps(span_ns[WHOLE] * 1.0e-9, span_ns[FIRST] * 1.0e-9, span_ns[SECOND] * 1.0e-9);
        integrator1.set_steps(span_ns[WHOLE] * 1.0e-9, span_ns[FIRST] * 1.0e-9, span_ns[SECOND] * 1.0e-9);
        integrator2.set_steps(span_ns[WHOLE] * 1.0e-9, span_ns[FIRST] * 1.0e-9, span_ns[SECOND] * 1.0e-9);
        quantizer_node.set_steps(span_ns[WHOLE] * 1.0e-9, span_ns[FIRST] * 1.0e-9, span_ns[SECOND] * 1.0e-9);
        input_switch.set_steps(span_ns[WHOLE] * 1.0e-9, span_ns[FIRST] * 1.0e-9, span_ns[SECOND] * 1.0e-9);
        flash.set_decision_delay(decision_delay_s * 1.0e9);
    endtask

    // One step: the source and the noise take their values for it as it
    // begins, and the blocks settle in signal order as it ends.
    `define MODULATOR_STEP(length)                         \
        if (part != length)                                \
            part = length;                                 \
        step_start_ns = $realtime;                         \
        step_mid_ns   = $realtime + 0.5 * span_ns[length]; \
        draw = ~draw;                                      \
        #(span_ns[length]);                                \
        go = ~go;                                          \
        @(step_done);

    // -------------------------------------------------------------------------
    // Stepper
    // -------------------------------------------------------------------------
    // Edges go out as nonblocking updates once a step has settled, so the
    // quantizer samples the latch voltage at the end of the step.
    initial begin
        clk           = 1'b0;
        step_start_ns = 0.0;
        step_mid_ns   = 0.0;
        wait (started);
        forever begin
            clk    <= 1'b1;
            strobe <= 1'b0;
            repeat (STEPS / 2) begin
                `MODULATOR_STEP(WHOLE)
            end
            clk <= 1'b0;
            repeat (split_step - STEPS / 2) begin
                `MODULATOR_STEP(WHOLE)
            end
            if (span_ns[FIRST] > 0.0) begin
                `MODULATOR_STEP(FIRST)
                strobe <= 1'b1;
                `MODULATOR_STEP(SECOND)
            end else begin
                strobe <= 1'b1;
                `MODULATOR_STEP(WHOLE)
            end
            repeat (STEPS - split_step - 1) begin
                `MODULATOR_STEP(WHOLE)
            end
        end
    end

    `undef MODULATOR_STEP

    task start();
        started = 1'b1;
    endtask

endmodule
