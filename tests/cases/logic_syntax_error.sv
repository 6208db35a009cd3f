// Bench that does not compile.
module logic_syntax_error;
    initial $display("failures = 0")
endmodule
