// =============================================================================
// controller_broken_tb.sv  testbench that does not compile
// =============================================================================

module controller_broken_tb;
    initial $display("failures = 0")
endmodule
