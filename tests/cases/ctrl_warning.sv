module ctrl_warning;
    wire [3:0] narrow;
    sub wide (.value(narrow));
    initial $finish(0);
endmodule

module sub (input logic [7:0] value);
endmodule
