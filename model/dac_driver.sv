// =============================================================================
// dac_driver.sv  falling-edge retiming and TEST hold of the DAC code
// =============================================================================

`timescale 1ns / 1fs

module dac_driver (
    input  logic [6:0] cmp,      // settled comparator outputs
    input  logic       clk,
    input  logic       test,
    input  logic       strobe,   // rises one driver delay after the falling edge
    output logic [6:0] dout
);

    localparam logic [6:0] HOLD = 7'b0001111;   // code +1/7 while TEST is high

    logic [6:0] retimed;

    initial begin
        retimed = HOLD;
        dout    = HOLD;
    end

    always @(negedge clk) retimed <= test ? HOLD : cmp;

    always @(posedge strobe) dout <= retimed;

endmodule
