// =============================================================================
// controller_tb.sv  trim controller against the quantizer model
// =============================================================================

`timescale 1ns / 1ps

module controller_tb;

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------

    localparam real PERIOD_NS    = 25.0;
    localparam real TRIM_STEP_V  = 0.0053;
    localparam real NEAR_V       = 10e-6;     // either side of a code boundary
    localparam int  COMPARATORS  = 7;
    localparam int  CODE_BITS    = 4;
    localparam int  LAST_CODE    = 15;
    localparam int  FRAME_WAIT   = 400;       // TEST high to the start bit, cycles at most
    localparam int  HOLD_CYCLES  = 20;
    localparam int  SEEDED_SETS  = 3;
    localparam int  SEED         = 20240611;
    localparam int  SPREAD_UV    = 50000;     // seeded offsets, uniform within +-50 mV
    localparam int  WATCHDOG     = 20000;     // cycles
    localparam int  MISSED_ITEMS = 4 * COMPARATORS + 8;   // every check of one search

    // -------------------------------------------------------------------------
    // Design and model
    // -------------------------------------------------------------------------

    logic        clk       = 1'b0;
    logic        rst_n     = 1'b0;
    logic        test      = 1'b0;
    logic [27:0] trim_pins = '0;
    logic [6:0]  dout      = '0;
    logic [6:0]  cmp;
    logic [27:0] trim;
    logic        half;
    logic [2:0]  code;
    logic        sout;
    logic        flag;
    logic        done;
    real         vin       = 0.0;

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

    quantizer model (
        .vin  (vin),
        .clk  (clk),
        .test (test),
        .half (half),
        .trim (trim),
        .cmp  (cmp)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Expected results
    // -------------------------------------------------------------------------

    int  failures = 0;
    int  checks   = 0;
    real offsets [0:COMPARATORS-1];

    // Same arithmetic as the trim equation, HALF high
    function automatic real trim_volts(input int trim_code);
        return (trim_code - 7.5 + 0.5) * TRIM_STEP_V;
    endfunction

    function automatic int expected_code(input real offset);
        for (int trim_code = 0; trim_code <= LAST_CODE; trim_code++)
            if (trim_volts(trim_code) > offset) return trim_code;
        return LAST_CODE;
    endfunction

    function automatic bit expected_flag(input real offset);
        return trim_volts(0) > offset || trim_volts(LAST_CODE) <= offset;
    endfunction

    task automatic check(input string what, input logic [31:0] got, input logic [31:0] expected);
        checks++;
        if (got !== expected) begin
            failures++;
            $display("mismatch: %s is %0h, expected %0h", what, got, expected);
        end
    endtask

    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    // -------------------------------------------------------------------------
    // One search
    // -------------------------------------------------------------------------

    // A nonzero interrupt drops TEST that many cycles into the search and
    // raises it again, so the result must come from the restarted search.
    task automatic search(input string name, input int interrupt);
        logic [COMPARATORS-1:0] flags_expected;
        logic [27:0]            codes_expected;
        logic [CODE_BITS:0]     field;
        bit                     started;
        bit                     half_seen;
        bit                     half_late;
        bit                     done_early;
        int                     waited;

        test = 1'b0;
        cycles(4);
        for (int k = 0; k < COMPARATORS; k++) begin
            model.set_offset(k, offsets[k]);
            flags_expected[k]                          = expected_flag(offsets[k]);
            codes_expected[CODE_BITS * k +: CODE_BITS] = expected_code(offsets[k]);
        end

        test = 1'b1;
        if (interrupt > 0) begin
            cycles(interrupt);
            test = 1'b0;
            cycles(5);
            test = 1'b1;
        end

        // start bit
        started    = 1'b0;
        half_seen  = 1'b0;
        half_late  = 1'b0;
        done_early = 1'b0;
        waited     = 0;
        while (!started && waited < FRAME_WAIT) begin
            @(negedge clk);
            waited++;
            if (half === 1'b1) half_seen  = 1'b1;
            if (done !== 1'b0) done_early = 1'b1;
            if (sout === 1'b1) started    = 1'b1;
        end

        // A frame that never starts fails every item that it would carry.
        if (!started) begin
            $display("mismatch: %s: no start bit within %0d cycles", name, FRAME_WAIT);
            checks   += MISSED_ITEMS;
            failures += MISSED_ITEMS;
            test = 1'b0;
            return;
        end
        $display("%s: start bit %0d cycles after TEST", name, waited);
        for (int k = 0; k < COMPARATORS; k++)
            $display("%s: comparator %0d offset %8.4f mV, expected code %2d flag %0d", name, k,
                     offsets[k] * 1e3, codes_expected[CODE_BITS * k +: CODE_BITS], flags_expected[k]);

        // frame
        for (int k = 0; k < COMPARATORS; k++) begin
            for (int bit_index = CODE_BITS; bit_index >= 0; bit_index--) begin
                @(negedge clk);
                field[bit_index] = sout;
                if (half !== 1'b0) half_late  = 1'b1;
                if (done !== 1'b0) done_early = 1'b1;
            end
            check($sformatf("%s code %0d", name, k), field[CODE_BITS:1],
                  codes_expected[CODE_BITS * k +: CODE_BITS]);
            check($sformatf("%s flag bit %0d", name, k), field[0], flags_expected[k]);
        end
        check({name, " half during the search"}, half_seen, 1'b1);
        check({name, " half low in the frame"}, half_late, 1'b0);
        check({name, " done low until the frame ends"}, done_early, 1'b0);

        @(negedge clk);
        $display("%s: done %0d cycles after TEST", name, waited + (CODE_BITS + 1) * COMPARATORS + 1);
        check({name, " done"}, done, 1'b1);
        check({name, " flag"}, flag, |flags_expected);
        check({name, " sout after the frame"}, sout, 1'b0);
        for (int k = 0; k < COMPARATORS; k++)
            check($sformatf("%s trim %0d", name, k), trim[CODE_BITS * k +: CODE_BITS],
                  codes_expected[CODE_BITS * k +: CODE_BITS]);

        // hold against pins that change
        trim_pins = ~codes_expected;
        cycles(HOLD_CYCLES);
        check({name, " done held"}, done, 1'b1);
        check({name, " half after the search"}, half, 1'b0);
        for (int k = 0; k < COMPARATORS; k++)
            check($sformatf("%s trim %0d held", name, k), trim[CODE_BITS * k +: CODE_BITS],
                  codes_expected[CODE_BITS * k +: CODE_BITS]);

        test = 1'b0;
    endtask

    // -------------------------------------------------------------------------
    // Offset sets
    // -------------------------------------------------------------------------

    task automatic range_ends();
        offsets[0] = -0.060;
        offsets[1] =  0.060;
        offsets[2] = trim_volts(0);
        offsets[3] = trim_volts(0) - NEAR_V;
        offsets[4] = trim_volts(LAST_CODE) - NEAR_V;
        offsets[5] = trim_volts(LAST_CODE);
        offsets[6] = 0.0;
    endtask

    task automatic code_boundaries();
        offsets[0] = trim_volts(3)  - NEAR_V;
        offsets[1] = trim_volts(3)  + NEAR_V;
        offsets[2] = trim_volts(7);
        offsets[3] = trim_volts(7)  - NEAR_V;
        offsets[4] = trim_volts(11) + NEAR_V;
        offsets[5] = trim_volts(1)  + NEAR_V;
        offsets[6] = trim_volts(14) - NEAR_V;
    endtask

    task automatic seeded(inout int seed);
        for (int k = 0; k < COMPARATORS; k++)
            offsets[k] = $dist_uniform(seed, -SPREAD_UV, SPREAD_UV) * 1e-6;
    endtask

    // -------------------------------------------------------------------------
    // Trim pins and encoder with TEST low
    // -------------------------------------------------------------------------

    task automatic pins(input logic [27:0] pattern);
        test      = 1'b0;
        trim_pins = pattern;
        cycles(4);
        check($sformatf("trim follows pins %07h", pattern), trim, pattern);
        check($sformatf("half with TEST low, pins %07h", pattern), half, 1'b0);
        check($sformatf("done with TEST low, pins %07h", pattern), done, 1'b0);
    endtask

    task automatic encoder();
        int ones;
        for (int value = 0; value < 2 ** COMPARATORS; value++) begin
            dout = value;
            cycles(1);
            ones = 0;
            for (int k = 0; k < COMPARATORS; k++) ones += value[k];
            check($sformatf("code of dout %07b", value), code, ones);
        end
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    initial begin
        int seed;

        seed = SEED;
        cycles(3);
        rst_n = 1'b1;
        cycles(3);

        pins(28'h0000000);
        pins(28'hfffffff);
        pins(28'h5a5a5a5);
        pins(28'h3c96e1f);

        range_ends();
        search("range ends", 0);
        code_boundaries();
        search("code boundaries", 0);
        for (int set = 0; set < SEEDED_SETS; set++) begin
            seeded(seed);
            search($sformatf("seeded set %0d", set), set == 1 ? 60 : 0);
        end

        pins(28'h1234567);
        encoder();

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("controller_tb finished");
        $finish;
    end

    initial begin
        cycles(WATCHDOG);
        $display("watchdog: stopped after %0d cycles", WATCHDOG);
        $finish;
    end

endmodule
