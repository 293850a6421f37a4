// ============================================================================
// seq.sv    amiph wake-up sequencer
// ============================================================================
`timescale 1ns / 1ps

module seq #(
    parameter int BIAS_CYCLES   = 4,
    parameter int SETTLE_CYCLES = 26
) (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    input  logic por_n,
    input  logic bias_ok_n,
    output logic bias_en,
    output logic fol_en,
    output logic ready
);

    localparam int COUNT_BITS = $clog2((SETTLE_CYCLES > BIAS_CYCLES ? SETTLE_CYCLES : BIAS_CYCLES) + 1);

    // Gray-coded states, so each step changes one bit and the decoded
    // enables never glitch
    typedef enum logic [1:0] {
        OFF    = 2'b00,
        BIAS   = 2'b01,
        SETTLE = 2'b11,
        READY  = 2'b10
    } state_t;

    state_t                state;
    logic [1:0]            pd_sync;
    logic [1:0]            ok_sync;
    logic [COUNT_BITS-1:0] count;
    logic                  clear_n;
    logic                  running;
    logic                  bias_ok;
    logic                  held_clear_n;
    logic                  held;
    logic                  start_settle;

    // power-down, reset and power-on clear all clear asynchronously
    assign clear_n = rst_n & ~pd & por_n;

    // release synchroniser
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) pd_sync <= 2'b00;
        else          pd_sync <= {pd_sync[0], 1'b1};
    end
    assign running = pd_sync[1];

    // bias_ok is an asynchronous open-drain level, so it is synchronised
    // before the state or the counter can see it
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) ok_sync <= 2'b00;
        else          ok_sync <= {ok_sync[0], ~bias_ok_n};
    end
    assign bias_ok = ok_sync[1];

    // bias_ok held since SETTLE began
    // A loss of bias_ok clears the flag at once, without a clock edge, since
    // the clock may already be stopped in READY. The clear is normally
    // released while D is low, because bias_ok takes two cycles through its
    // synchroniser; only a pulse inside the last cycle of BIAS can meet a
    // rising D, and a flag that then resolves low sends SETTLE back to OFF.
    assign held_clear_n = clear_n & ~bias_ok_n;
    assign start_settle = (state == BIAS) && (count >= COUNT_BITS'(BIAS_CYCLES)) && bias_ok;

    always_ff @(posedge clk or negedge held_clear_n) begin
        if (!held_clear_n) held <= 1'b0;
        else               held <= start_settle | (held & state[1]);
    end

    // state and shared counter
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            state <= OFF;
            count <= '0;
        end else begin
            case (state)
                OFF: begin
                    count <= '0;
                    if (running) state <= BIAS;
                end
                BIAS: begin
                    if (start_settle) begin
                        state <= SETTLE;
                        count <= '0;
                    end else if (count < COUNT_BITS'(BIAS_CYCLES)) count <= count + 1'b1;
                end
                SETTLE: begin
                    if (!bias_ok || !held) state <= OFF;
                    else if (count < COUNT_BITS'(SETTLE_CYCLES)) count <= count + 1'b1;
                    else state <= READY;
                end
                READY: begin
                    if (!bias_ok || !held) state <= OFF;
                end
                default: state <= OFF;
            endcase
        end
    end

    assign bias_en = state[0] | state[1];
    assign fol_en  = state[1];
    assign ready   = state[1] & ~state[0] & held;

endmodule
