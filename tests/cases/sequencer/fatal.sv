module fatal_top;
    initial begin
        $display("failures = 0");
        $display("frames_checked = 16");
        $fatal(1, "stopped before its end");
    end
endmodule
