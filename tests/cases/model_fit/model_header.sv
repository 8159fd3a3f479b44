// parameter list in the form of the model's
module header_only #(
    parameter real TS = 0.25e-9,
    parameter real GAIN_RE = 1.0,
    parameter real C3 = 0.0,
    parameter real LOW_C3 = 0.0,
    parameter real TO_LOW_S = 0.0,
    parameter integer SEED = 1
) (
    input logic en
);
    localparam real PI = 3.14159265358979323846;
endmodule
