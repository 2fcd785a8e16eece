// Module that does not compile

module syntax_error (input logic a);
    assign b = ;
endmodule
