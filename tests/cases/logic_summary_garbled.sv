// ---------------------------------------------------------------------------
// logic_summary_garbled.sv a failure count that is not a number
// ---------------------------------------------------------------------------

module logic_summary_garbled;
    initial begin
        $display("checks = 7");
        $display("failures = two");
        $finish;
    end
endmodule
