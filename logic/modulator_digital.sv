// =============================================================================
// modulator_digital.sv  trim controller, trim mux and thermometer encoder
// =============================================================================

`timescale 1ns / 1ps

module modulator_digital (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        test,
    input  logic [27:0] trim_pins,
    input  logic [6:0]  cmp,
    input  logic [6:0]  dout,
    output logic [27:0] trim,
    output logic        half,
    output logic [2:0]  code,
    output logic        sout,
    output logic        flag,
    output logic        done
);

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------

    localparam int COMPARATORS   = 7;
    localparam int CODE_BITS     = 4;
    localparam int SETTLE_CYCLES = 32;                              // ties and trim DACs
    localparam int STEP_CYCLES   = 4;                               // apply, settle, decide, read
    localparam int FRAME_BITS    = COMPARATORS * (CODE_BITS + 1);   // codes and flags
    localparam int LAST_STEP     = 2 ** CODE_BITS - 1;

    typedef enum logic [2:0] {IDLE, SETTLE, SEARCH, SHIFT, FINISHED} state_t;

    state_t                  state;
    logic [1:0]              test_sync;
    logic                    test_on;
    logic [5:0]              count;
    logic [CODE_BITS-1:0]    step;
    logic [COMPARATORS-1:0]  cmp_q;
    logic [COMPARATORS-1:0]  frozen;
    logic [COMPARATORS-1:0]  flags;
    logic [FRAME_BITS:0]     frame;

    // -------------------------------------------------------------------------
    // TEST synchroniser
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) test_sync <= '0;
        else        test_sync <= {test_sync[0], test};

    assign test_on = test_sync[1];

    // -------------------------------------------------------------------------
    // Trim search and serial frame
    // -------------------------------------------------------------------------

    // cmp is registered before the search logic, so a latch that resolves
    // late near balance drives one flop and not the code and flag logic.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) cmp_q <= '0;
        else        cmp_q <= cmp;

    // Frame on sout: a start bit, then comparators 0 to 6, each as its code
    // MSB first followed by its flag, one bit a clock. sout idles low.
    function automatic logic [FRAME_BITS-1:0] packed_results(input logic [27:0]            codes,
                                                             input logic [COMPARATORS-1:0] bits);
        for (int k = 0; k < COMPARATORS; k++)
            packed_results[FRAME_BITS - 1 - (CODE_BITS + 1) * k -: CODE_BITS + 1] =
                {codes[CODE_BITS * k +: CODE_BITS], bits[k]};
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= IDLE;
            count  <= '0;
            step   <= '0;
            trim   <= '0;
            half   <= 1'b0;
            frozen <= '0;
            flags  <= '0;
            frame  <= '0;
            done   <= 1'b0;
        end else if (!test_on) begin
            // trim pins are static in use and go to the flops unsynchronised
            state  <= IDLE;
            count  <= '0;
            step   <= '0;
            trim   <= trim_pins;
            half   <= 1'b0;
            frozen <= '0;
            flags  <= '0;
            frame  <= '0;
            done   <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state  <= SETTLE;
                    count  <= '0;
                    step   <= '0;
                    trim   <= '0;
                    half   <= 1'b1;
                    frozen <= '0;
                    flags  <= '0;
                end

                SETTLE:
                    if (count == SETTLE_CYCLES - 1) begin
                        state <= SEARCH;
                        count <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end

                SEARCH:
                    if (count == STEP_CYCLES - 1) begin
                        count <= '0;
                        for (int k = 0; k < COMPARATORS; k++)
                            if (!frozen[k]) begin
                                if (cmp_q[k]) begin
                                    frozen[k] <= 1'b1;
                                    flags[k]  <= (step == 0);
                                end else if (step == LAST_STEP) begin
                                    frozen[k] <= 1'b1;
                                    flags[k]  <= 1'b1;
                                end else begin
                                    trim[CODE_BITS * k +: CODE_BITS] <= trim[CODE_BITS * k +: CODE_BITS] + 1'b1;
                                end
                            end
                        if (step == LAST_STEP) begin
                            state <= SHIFT;
                            half  <= 1'b0;
                        end
                        step <= step + 1'b1;
                    end else begin
                        count <= count + 1'b1;
                    end

                SHIFT: begin
                    if (count == 0) frame <= {1'b1, packed_results(trim, flags)};
                    else            frame <= frame << 1;
                    if (count == FRAME_BITS + 1) begin
                        state <= FINISHED;
                        done  <= 1'b1;
                    end
                    count <= count + 1'b1;
                end

                FINISHED: ;

                default:
                    state <= IDLE;
            endcase
        end
    end

    assign sout = frame[FRAME_BITS];
    assign flag = |flags;

    // -------------------------------------------------------------------------
    // Thermometer to binary
    // -------------------------------------------------------------------------

    function automatic logic [2:0] ones(input logic [6:0] bits);
        ones = '0;
        for (int k = 0; k < 7; k++) ones = ones + bits[k];
    endfunction

    // Ones are counted, so a single bubble costs one LSB. The count is
    // registered on the rising edge, half a cycle after the falling-edge retiming.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) code <= '0;
        else        code <= ones(dout);

endmodule
