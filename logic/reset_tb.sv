// =============================================================================
// reset_tb.sv  unknown output bits of the controller after reset
// =============================================================================

`timescale 1ns / 1ps

module reset_tb;

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------

    localparam real PERIOD_NS   = 25.0;
    localparam int  OUTPUT_BITS = 28 + 1 + 3 + 1 + 1 + 1;
    localparam int  LATE_CYCLES = 8;

    // -------------------------------------------------------------------------
    // Design
    // -------------------------------------------------------------------------

    logic        clk       = 1'b0;
    logic        rst_n     = 1'b1;
    logic        test      = 1'b0;
    logic [27:0] trim_pins = 28'h5a3c96e;
    logic [6:0]  cmp       = 7'b0001111;
    logic [6:0]  dout      = 7'b0011111;
    logic [27:0] trim;
    logic        half;
    logic [2:0]  code;
    logic        sout;
    logic        flag;
    logic        done;

    modulator_digital dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .test      (test),
        .trim_pins (trim_pins),
        .cmp       (cmp),
        .dout      (dout),
        .trim      (trim),
        .half      (half),
        .code      (code),
        .sout      (sout),
        .flag      (flag),
        .done      (done)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Examination
    // -------------------------------------------------------------------------

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown = '0;
    int                     looks   = 0;

    assign outputs = {trim, half, code, sout, flag, done};

    // A bit counts once however often it is seen unknown.
    task automatic examine(input string when);
        int found;
        found = 0;
        for (int index = 0; index < OUTPUT_BITS; index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
                unknown[index] = 1'b1;
                found++;
            end
        looks++;
        $display("%s: %0d of %0d output bits unknown", when, found, OUTPUT_BITS);
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    // The reset is asserted before the first rising edge, so a flop that
    // misses it is still unknown at the first look. TEST is raised later to
    // leave the idle state.
    initial begin
        #2 rst_n = 1'b0;
        #1 examine("reset asserted");
        repeat (3) @(negedge clk);
        examine("reset held three cycles");

        rst_n = 1'b1;
        #1 examine("reset released");
        @(negedge clk);
        examine("one cycle after release");
        repeat (LATE_CYCLES) @(negedge clk);
        examine("after a few cycles with TEST low");

        test = 1'b1;
        repeat (LATE_CYCLES) @(negedge clk);
        examine("after a few cycles with TEST high");

        rst_n = 1'b0;
        #1 examine("reset asserted during the search");
        @(negedge clk);
        rst_n = 1'b1;
        repeat (LATE_CYCLES) @(negedge clk);
        examine("after release during TEST");

        $display("examinations = %0d", looks);
        $display("unknown_outputs = %0d", $countones(unknown));
        $display("outputs_checked = %0d", OUTPUT_BITS);
        $display("reset_tb finished");
        $finish;
    end

endmodule
