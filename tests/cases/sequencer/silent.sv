module silent_top;
    initial $finish;
endmodule
