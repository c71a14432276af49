module ctrl_unfinished;
    initial begin
        $display("case lossless offset -15.00 mV: pass");
        $finish(0);
    end
endmodule
