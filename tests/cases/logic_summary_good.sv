// ---------------------------------------------------------------------------
// logic_summary_good.sv    two failures reported and counted
// ---------------------------------------------------------------------------

module logic_summary_good;
    initial begin
        $display("FAIL 10.0 ns: ramp: x -3.5000 LSB, code 28, expected 29");
        $display("FAIL 20.0 ns: ramp: x 4.5000 LSB, code 36, expected 37");
        $display("checks = 7");
        $display("failures = 2");
        $finish;
    end
endmodule
