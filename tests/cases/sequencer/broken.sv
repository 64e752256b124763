module broken_top;
    initial $display("failures = 0")
endmodule
