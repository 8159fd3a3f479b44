module expression_default #(
    parameter real TS = 0.25e-9,
    parameter real HALF_TS = TS / 2.0
) ();
endmodule
