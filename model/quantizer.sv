// =============================================================================
// quantizer.sv  flash quantizer with trimmed comparators, real-number model
// =============================================================================

`timescale 1ns / 1ps

module quantizer #(
    parameter real LSB_V             = 0.125,   // ladder step between thresholds
    parameter real TRIM_STEP_V       = 0.0053,  // one trim code, input-referred
    parameter real DECISION_DELAY_NS = 1.3      // rising edge to a settled output
) (
    input  real         vin,      // differential voltage at the comparator inputs
    input  logic        clk,
    input  logic        test,
    input  logic        half,
    input  logic [27:0] trim,
    output logic [6:0]  cmp
);

    // untrimmed offsets, ladder step and decision delay, written by the loop
    // or the bench through set_offset, set_full_scale and set_decision_delay
    real offset_v [0:6];
    real lsb_v             = LSB_V;
    real decision_delay_ns = DECISION_DELAY_NS;

    initial begin
        for (int k = 0; k < 7; k++) offset_v[k] = 0.0;
        cmp = '0;
    end

    task automatic set_offset(input int k, input real volts);
        offset_v[k] = volts;
    endtask

    // The ladder divides the full scale VREFP - VREFN into eight steps.
    task automatic set_full_scale(input real volts);
        lsb_v = volts / 8.0;
    endtask

    task automatic set_decision_delay(input real nanoseconds);
        decision_delay_ns = nanoseconds;
    endtask

    function automatic real threshold_v(input int k);
        return (k - 3) * lsb_v;
    endfunction

    // Code 0 is -7.5 steps. HALF adds half a step, so code 7 with HALF is zero.
    function automatic real trim_v(input int k);
        return (trim[4*k +: 4] - 7.5 + (half ? 0.5 : 0.0)) * TRIM_STEP_V;
    endfunction

    // TEST ties the signal and reference pairs to VCM, so only offset and trim remain
    always @(posedge clk)
        for (int k = 0; k < 7; k++)
            if (test)
                cmp[k] <= #(decision_delay_ns) (trim_v(k) > offset_v[k]);
            else
                cmp[k] <= #(decision_delay_ns) (vin > threshold_v(k) + offset_v[k] - trim_v(k));

endmodule
