// =============================================================================
// current_dac.sv  seven current-steering units, NRZ
// =============================================================================

`timescale 1ns / 1fs

module current_dac (
    input  logic [6:0] code,        // one bit a unit
    output real        current_a    // into the positive node less into the negative
);

    real unit_a [0:6];

    initial begin
        for (int k = 0; k < 7; k++) unit_a[k] = 0.0;
        current_a = 0.0;
    end

    task set_unit(input int k, input real amps);
        unit_a[k] = amps;
        refresh();
    endtask

    // A unit whose bit is high sources into the negative node and sinks from
    // the positive one, as in dac1_unit, dac2_unit and eld_unit.
    task refresh();
        current_a = (code[0] ? -2.0 : 2.0) * unit_a[0] + (code[1] ? -2.0 : 2.0) * unit_a[1]
                  + (code[2] ? -2.0 : 2.0) * unit_a[2] + (code[3] ? -2.0 : 2.0) * unit_a[3]
                  + (code[4] ? -2.0 : 2.0) * unit_a[4] + (code[5] ? -2.0 : 2.0) * unit_a[5]
                  + (code[6] ? -2.0 : 2.0) * unit_a[6];
    endtask

    always @(code) refresh();

endmodule
