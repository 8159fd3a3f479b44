module no_parameters (input logic en);
endmodule
