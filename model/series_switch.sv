// =============================================================================
// series_switch.sv  switch lag from the Rs node to the latch
// =============================================================================

`timescale 1ns / 1fs

module series_switch (
    input  logic       go,      // toggles at the end of each step
    input  logic [1:0] part,    // which step length is being taken
    input  real        vin,     // Rs node, held over the step
    output real        vout,    // at the comparator inputs
    output logic       done
);

    real delay_s = 0.2e-9;      // time constant of the switch into the latch
    real step_s [0:2];

    localparam int LATCH = 0, IN = 1;

    real x     [0:1];
    real decay [0:2];           // for each step length
    real k     [0:0];           // for the step being taken

    initial begin
        for (int n = 0; n < 2; n++) x[n] = 0.0;
        for (int n = 0; n < 3; n++) step_s[n] = 0.0;
        vout = 0.0;
        done = 1'b0;
    end

    task configure(input real delay);
        delay_s = delay;
        prepare();
    endtask

    task set_steps(input real whole_s, input real first_s, input real second_s);
        step_s[0] = whole_s;
        step_s[1] = first_s;
        step_s[2] = second_s;
        prepare();
    endtask

    task prepare();
        for (int p = 0; p < 3; p++) decay[p] = delay_s > 0.0 ? $exp(-step_s[p] / delay_s) : 0.0;
        k[0] = decay[part];
    endtask

    always @(part) k[0] = decay[part];

    always @(go) begin
        x[IN]    = vin;
        x[LATCH] = x[IN] + (x[LATCH] - x[IN]) * k[0];
        vout     = x[LATCH];
        done     = ~done;
    end

endmodule
