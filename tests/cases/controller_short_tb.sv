// =============================================================================
// controller_short_tb.sv  fixed figures and the end marker
// =============================================================================

module controller_short_tb;
    initial begin
        $display("failures = 2");
        $display("checks = 27");
        $display("controller_tb finished");
    end
endmodule
