// ---------------------------------------------------------------------------
// logic_summary_fatal.sv   a summary followed by a fatal stop
// ---------------------------------------------------------------------------

module logic_summary_fatal;
    initial begin
        $display("checks = 7");
        $display("failures = 0");
        $fatal(1, "watchdog");
    end
endmodule
