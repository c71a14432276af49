module ctrl_fatal;
    initial begin
        $display("failures = 0");
        $fatal(1, "ctrl_fatal: stopped");
    end
endmodule
