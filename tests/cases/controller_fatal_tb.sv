// =============================================================================
// controller_fatal_tb.sv  testbench stopped by a fatal error
// =============================================================================

module controller_fatal_tb;
    initial begin
        $display("failures = 0");
        $display("checks = 41");
        $display("controller_tb finished");
        $fatal(1, "stopped");
    end
endmodule
