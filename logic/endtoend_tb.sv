// =============================================================================
// endtoend_tb.sv  controller and host in the transistor loop
// =============================================================================

`timescale 1ns / 1ps

// The host stands in for the microcontroller's firmware. It reads the frame
// on sout and, once done is high, drives the codes back on trim_pins, which
// the controller takes when TEST falls. Every port reaches ngspice through
// d_cosim in the order declared, inputs first.
module endtoend_tb (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        test,
    input  logic [6:0]  cmp,
    input  logic [6:0]  dout,
    output logic [27:0] trim,
    output logic        half,
    output logic        sout,
    output logic        done,
    output logic        flag
);

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------

    localparam int COMPARATORS = 7;
    localparam int CODE_BITS   = 4;
    localparam int FIELD_BITS  = CODE_BITS + 1;
    localparam int FRAME_BITS  = COMPARATORS * FIELD_BITS;

    // -------------------------------------------------------------------------
    // Controller
    // -------------------------------------------------------------------------

    logic [27:0] trim_pins;
    logic [2:0]  code;

    modulator_digital controller (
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

    // -------------------------------------------------------------------------
    // Host: frame receiver
    // -------------------------------------------------------------------------

    logic [FRAME_BITS-1:0] received;
    logic [5:0]            position;
    logic                  receiving;
    logic                  complete;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            received  <= '0;
            position  <= '0;
            receiving <= 1'b0;
            complete  <= 1'b0;
        end else if (receiving) begin
            received[FRAME_BITS - 1 - position] <= sout;
            position <= position + 1'b1;
            if (position == FRAME_BITS - 1) begin
                receiving <= 1'b0;
                complete  <= 1'b1;
            end
        end else if (!complete && sout) begin
            receiving <= 1'b1;
        end

    // -------------------------------------------------------------------------
    // Host: codes back to the trim pins
    // -------------------------------------------------------------------------

    // Each comparator's field holds its code MSB first, then its flag.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            trim_pins <= '0;
        else if (done && complete)
            for (int k = 0; k < COMPARATORS; k++)
                trim_pins[CODE_BITS * k +: CODE_BITS] <= received[FRAME_BITS - 1 - FIELD_BITS * k -: CODE_BITS];

endmodule
