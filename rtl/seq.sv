// ============================================================================
// seq.sv    amiph wake-up sequencer and start-up trim search
// ============================================================================
`timescale 1ns / 1ps

module seq #(
    parameter int BIAS_CYCLES   = 4,
    parameter int SETTLE_CYCLES = 26,
    parameter int STEP_CYCLES   = 20
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       por_n,
    input  logic       bias_ok_n,
    input  logic       cal,
    input  logic       sign,
    input  logic [5:0] trim_in,
    output logic       bias_en,
    output logic       fol_en,
    output logic       ready,
    output logic [5:0] trim,
    output logic [5:0] trim_out,
    output logic       cal_fail
);

    localparam int LONGEST    = SETTLE_CYCLES > BIAS_CYCLES ? SETTLE_CYCLES : BIAS_CYCLES;
    localparam int COUNT_BITS = $clog2((STEP_CYCLES > LONGEST ? STEP_CYCLES : LONGEST) + 1);
    localparam int CHECK_STEP = 6;

    // Gray-coded path OFF, BIAS, SETTLE, then READY directly or through
    // SEARCH. SEARCH to READY moves two bits, but fol_en and the OR of
    // bias_en hold through it, and ready decodes only once both are low.
    typedef enum logic [2:0] {
        OFF    = 3'b000,
        BIAS   = 3'b001,
        SETTLE = 3'b011,
        SEARCH = 3'b111,
        READY  = 3'b010
    } state_t;

    state_t                state;
    logic [1:0]            pd_sync;
    logic [1:0]            ok_sync;
    logic [1:0]            sign_sync;
    logic                  sign_last;
    logic [COUNT_BITS-1:0] count;
    logic                  clear_n;
    logic                  running;
    logic                  release_edge;
    logic                  bias_ok;
    logic                  held_clear_n;
    logic                  held;
    logic                  start_settle;
    logic                  settled;

    // search
    logic                  cal_mode;
    logic [5:0]            trim_hold;
    logic [5:0]            code;
    logic [2:0]            step;
    logic                  above_pair;
    logic                  found;
    logic                  unsteady;
    logic                  step_end;
    logic                  above;
    logic [5:0]            decided;
    logic [5:0]            trial;
    logic                  check_pass;

    // power-down, reset and power-on clear all clear asynchronously
    assign clear_n = rst_n & ~pd & por_n;

    // release synchroniser
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) pd_sync <= 2'b00;
        else          pd_sync <= {pd_sync[0], 1'b1};
    end
    assign running      = pd_sync[1];
    assign release_edge = pd_sync[0] & ~pd_sync[1];

    // bias_ok is an asynchronous open-drain level, so it is synchronised
    // before the state or the counter can see it
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) ok_sync <= 2'b00;
        else          ok_sync <= {ok_sync[0], ~bias_ok_n};
    end
    assign bias_ok = ok_sync[1];

    // SIGN synchroniser and the level one edge before
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            sign_sync <= 2'b00;
            sign_last <= 1'b0;
        end else begin
            sign_sync <= {sign_sync[0], sign};
            sign_last <= sign_sync[1];
        end
    end
    assign above = sign_sync[1];

    // CAL and TRIM_IN at the release
    // They are taken on the edge at which the release synchroniser lets go,
    // one edge before BIAS, and only a new release takes them again, so a
    // rerun after a loss of bias_ok keeps the mode and the word.
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            cal_mode  <= 1'b0;
            trim_hold <= '0;
        end else if (release_edge) begin
            cal_mode  <= cal;
            trim_hold <= trim_in;
        end
    end

    // bias_ok held since SETTLE began
    // A loss of bias_ok clears the flag at once, without a clock edge, since
    // the clock may already be stopped in READY. The clear is normally
    // released while D is low, because bias_ok takes two cycles through its
    // synchroniser; only a pulse inside the last cycle of BIAS can meet a
    // rising D, and a flag that then resolves low sends SETTLE back to OFF.
    assign held_clear_n = clear_n & ~bias_ok_n;
    assign start_settle = (state == BIAS) && (count >= COUNT_BITS'(BIAS_CYCLES)) && bias_ok;
    assign settled      = (count >= COUNT_BITS'(SETTLE_CYCLES));

    always_ff @(posedge clk or negedge held_clear_n) begin
        if (!held_clear_n) held <= 1'b0;
        else               held <= start_settle | (held & state[1]);
    end

    // ------------------------------------------------------------------------
    // Search decisions
    // ------------------------------------------------------------------------
    // The search runs on the applied word itself: code is its offset-binary
    // form U = T + 32, T with the top bit inverted. At a step's last edge
    // the trial bit is dropped when the output lies above zero, and the next
    // bit is tried. After bit 0 the check step applies the code above a kept
    // bit 0 (above_pair set), or the code itself after a dropped one, and
    // the pair passes when SIGN then reads the other way. A kept bit 0 at
    // 63 has no code above it and fails.
    // A failed search applies TRIM_IN for one more step before READY, so
    // that the output has settled to it; a good one ends one step earlier,
    // with the output one code away from the word it then applies.
    assign code     = {~trim[5], trim[4:0]};
    assign step_end = (count >= COUNT_BITS'(STEP_CYCLES - 1));

    always_comb begin
        decided = code;
        trial   = code;
        if (step < 3'(CHECK_STEP)) begin
            if (above) decided[3'd5 - step] = 1'b0;
            trial = decided;
            if (step != 3'd5) trial[3'd4 - step] = 1'b1;
        end
    end

    assign check_pass = above_pair ? above : (!code[0] && !above);

    function automatic logic [5:0] twos(input logic [5:0] offset_binary);
        return {~offset_binary[5], offset_binary[4:0]};
    endfunction

    // ------------------------------------------------------------------------
    // State, shared counter and trim words
    // ------------------------------------------------------------------------
    // trim is zero in OFF, TRIM_IN from BIAS on without CAL, and -32 from
    // BIAS on with CAL until the search applies its trials.
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            state      <= OFF;
            count      <= '0;
            step       <= '0;
            unsteady   <= 1'b0;
            above_pair <= 1'b0;
            found      <= 1'b0;
            trim       <= '0;
            cal_fail   <= 1'b0;
        end else begin
            case (state)
                OFF: begin
                    count <= '0;
                    if (running) begin
                        state    <= BIAS;
                        trim     <= cal_mode ? twos(6'd0) : trim_hold;
                        found    <= 1'b0;
                        cal_fail <= 1'b0;
                    end else begin
                        trim <= '0;
                    end
                end
                BIAS: begin
                    if (start_settle) begin
                        state <= SETTLE;
                        count <= '0;
                    end else if (count < COUNT_BITS'(BIAS_CYCLES)) count <= count + 1'b1;
                end
                SETTLE: begin
                    if (!bias_ok || !held) begin
                        state <= OFF;
                        trim  <= '0;
                    end else if (!settled) begin
                        count <= count + 1'b1;
                    end else if (cal_mode) begin
                        state    <= SEARCH;
                        count    <= '0;
                        step     <= '0;
                        unsteady <= 1'b0;
                        trim     <= twos(6'b100000);
                    end else begin
                        state <= READY;
                    end
                end
                SEARCH: begin
                    if (!bias_ok || !held) begin
                        state <= OFF;
                        trim  <= '0;
                    end else if (!step_end) begin
                        count <= count + 1'b1;
                    end else begin
                        count <= '0;
                        step  <= step + 1'b1;

                        // SIGN must read alike at the step's last two edges
                        if (above != sign_last) unsteady <= 1'b1;

                        if (step < 3'(CHECK_STEP - 1)) begin
                            trim <= twos(trial);
                        end else if (step == 3'(CHECK_STEP - 1)) begin
                            above_pair <= decided[0] && decided != 6'h3f;
                            trim       <= twos((decided[0] && decided != 6'h3f) ? decided + 6'd1 : decided);
                        end else if (step == 3'(CHECK_STEP) && check_pass && !unsteady && above == sign_last) begin
                            state <= READY;
                            found <= 1'b1;
                            if (above_pair) trim <= trim - 6'd1;
                        end else if (step == 3'(CHECK_STEP)) begin
                            trim     <= trim_hold;
                            cal_fail <= 1'b1;
                        end else begin
                            state <= READY;
                        end
                    end
                end
                READY: begin
                    if (!bias_ok || !held) begin
                        state <= OFF;
                        trim  <= '0;
                    end
                end
                default: begin
                    state <= OFF;
                    trim  <= '0;
                end
            endcase
        end
    end

    // TRIM_OUT follows the applied word once a search has found it. Its
    // select and data change on the edge that raises READY, so it may
    // glitch there, and is read once READY is high.
    assign trim_out = found ? trim : trim_hold;

    assign bias_en = state[0] | state[1];
    assign fol_en  = state[1];
    assign ready   = state[1] & ~state[0] & ~state[2] & held;

endmodule
