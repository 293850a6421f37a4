// ============================================================================
// isfet.sv    ISFET source voltage at the macro's bias point
// ============================================================================
`timescale 1ns / 1ps

// Identical sensors held at 35 uA and 0.4 V, with the reference electrode
// held at the value that puts both sources at 0.8 V at pH 7.
module isfet #(
    parameter real SLOPE_MV = 55.0,
    parameter real BOW_MV   = 0.0
) (
    input  real PH,
    output real S
);

    always @* S = 0.8 - 1.0e-3 * (SLOPE_MV * (PH - 7.0) + BOW_MV * (PH - 7.0) * (PH - 7.0));

endmodule
