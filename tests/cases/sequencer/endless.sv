module endless_top;
    logic clk = 1'b0;
    always #5 clk = !clk;
endmodule
