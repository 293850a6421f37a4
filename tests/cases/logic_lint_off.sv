// ============================================================================
// logic_lint_off.sv    lint_off directives with and without a reason
// ============================================================================
module logic_lint_off (
    input  logic       clock,
    input  logic [3:0] data,
    output logic [1:0] sum
);

    // the spare bits are read by a probe of the bench
    /* verilator lint_off UNUSEDSIGNAL */
    logic [3:0] spare;
    /* verilator lint_on UNUSEDSIGNAL */

    /* verilator lint_off WIDTHTRUNC */ // the sum wraps by design
    always_ff @(posedge clock) sum <= data + 1'b1;
    /* verilator lint_on WIDTHTRUNC */

    /* verilator lint_off UNDRIVEN */
    logic [3:0] open;
    /* verilator lint_on UNDRIVEN */

    // verilator lint_off UNUSEDSIGNAL
    // verilator lint_off UNDRIVEN
    logic [1:0] loose;
    // verilator lint_on UNDRIVEN
    // verilator lint_on UNUSEDSIGNAL

    // verilator lint_off UNDRIVEN // tied by the bench
    logic [1:0] tied;
    // verilator lint_on UNDRIVEN

endmodule
