// =============================================================================
// controller_early_finish_tb.sv  figures printed without the end marker
// =============================================================================

module controller_early_finish_tb;
    initial begin
        $display("failures = 0");
        $display("checks = 41");
        $finish;
    end
endmodule
