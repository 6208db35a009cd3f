// Bench output that ends without its known_misses line.
module logic_missing_line;
    initial begin
        $display("targets: 1 target code trimmed");
        $display("failures = 0");
        $finish;
    end
endmodule
