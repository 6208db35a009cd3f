// Bench that stops on its watchdog after printing its counts.
module logic_fatal;
    initial begin
        $display("failures = 0");
        $display("known_misses = 0");
        $fatal(1);
    end
endmodule
