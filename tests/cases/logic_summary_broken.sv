// ---------------------------------------------------------------------------
// logic_summary_broken.sv  a source that does not compile
// ---------------------------------------------------------------------------

module logic_summary_broken;
    initial begin
        $display("checks = 7")
    end
endmodule
