// ============================================================================
// logic_tb.sv    self-checking wake-up bench of the amiph model
// ============================================================================
`timescale 1ns / 1ps

module logic_tb;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------
    // bias_ok is given 2.5 us, so that it rises half a period clear of a CLK
    // edge. At a whole number of microseconds it lands on a rising edge,
    // and the cycle in which SETTLE starts then hangs on the order of events.
    localparam real BIAS_US    = 2.5;
    localparam real PH         = 4.01;
    localparam real VDDA_V     = 3.3;
    localparam real VDDA_LOW_V = 2.0;
    localparam real VDDD_V     = 1.2;
    localparam real PERIOD_NS  = 1000.0;
    localparam real LEAD_NS    = 250.0;
    localparam real PULSE_NS   = 2000.0;
    localparam real STOP_NS    = 20000.0;
    localparam real FINAL_NS   = 60000.0;
    localparam real LIMIT_NS   = 1.0e7;
    localparam real SETTLED_V  = 1.0e-3;
    localparam real EXACT_V    = 1.0e-6;
    localparam int  SYNC_EDGES = 2;
    localparam int  HELD_EDGES = 100;
    localparam real NIT_MV     = 55.0;
    localparam real TOGGLE_NS  = 1000.0;

    // ------------------------------------------------------------------------
    // Macro and sensors
    // ------------------------------------------------------------------------
    real  VDDA;
    real  VDDD;
    real  ph;
    real  NIT_S;
    real  OXI_S;
    real  NIT_D;
    real  OXI_D;
    real  IOUT;
    logic CLK;
    logic RST_N;
    logic PD;
    logic READY;
    logic CAL;
    logic SIGN;
    logic [5:0] TRIM_IN;
    logic [5:0] TRIM_OUT;
    logic CAL_FAIL;

    // The nitride can be given a pH shift of its own, which sets the
    // offset that the search must null.
    real ph_nit;
    real nit_shift;

    always @* ph_nit = ph + nit_shift;

    isfet #(.SLOPE_MV(NIT_MV), .BOW_MV(0.0)) nitride (.PH(ph_nit), .S(NIT_S));
    isfet #(.SLOPE_MV(30.0), .BOW_MV(1.0)) oxide   (.PH(ph), .S(OXI_S));

    amiph #(
        .BIAS_US (BIAS_US)
    ) dut (
        .VDDA     (VDDA),
        .VDDD     (VDDD),
        .NIT_S    (NIT_S),
        .OXI_S    (OXI_S),
        .NIT_D    (NIT_D),
        .OXI_D    (OXI_D),
        .IOUT     (IOUT),
        .CLK      (CLK),
        .RST_N    (RST_N),
        .PD       (PD),
        .READY    (READY),
        .CAL      (CAL),
        .SIGN     (SIGN),
        .TRIM_IN  (TRIM_IN),
        .TRIM_OUT (TRIM_OUT),
        .CAL_FAIL (CAL_FAIL)
    );

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------
    // Rising edges come at 500 ns plus whole periods, and a stopped clock
    // rests low. The bench acts LEAD_NS before a rising edge, so that no
    // input of seq moves at an edge.
    logic clock_on;

    always begin
        #(PERIOD_NS / 2.0);
        if (clock_on) CLK = 1'b1;
        #(PERIOD_NS / 2.0);
        CLK = 1'b0;
    end

    // ------------------------------------------------------------------------
    // SIGN
    // ------------------------------------------------------------------------
    // The converter stand-in reads IOUT above zero. The other sources are
    // SIGN stuck at either level, and a SIGN that toggles every microsecond,
    // half-way between CLK edges.
    typedef enum int {CONVERTER, STUCK_LOW, STUCK_HIGH, TOGGLING} sign_source_t;
    sign_source_t sign_source;
    logic         toggle;

    initial toggle = 1'b0;
    always #(TOGGLE_NS) toggle = ~toggle;

    always @* begin
        case (sign_source)
            STUCK_LOW:  SIGN = 1'b0;
            STUCK_HIGH: SIGN = 1'b1;
            TOGGLING:   SIGN = toggle;
            default:    SIGN = (IOUT > 0.0);
        endcase
    end

    // ------------------------------------------------------------------------
    // Expected edges
    // ------------------------------------------------------------------------
    // Edges are counted from a release, which is VDDS coming up or RST_N
    // rising. Two synchroniser edges come first, then one edge each to
    // enter BIAS, SETTLE and READY besides the BIAS and SETTLE counts. A
    // rerun after a loss of bias_ok takes one edge to OFF and no
    // synchroniser, since the release stays in place.
    int bias_cycles;
    int settle_cycles;
    int bias_edge;
    int follow_edge;
    int ready_edge;
    int rerun_bias_edge;
    int rerun_follow_edge;
    int rerun_ready_edge;
    int step_cycles;
    int search_ready_edge;
    int fallback_ready_edge;
    real gm;
    real iout_final;

    // ------------------------------------------------------------------------
    // Records
    // ------------------------------------------------------------------------
    // Each record holds the edges since the mark at the first rise or fall
    // of an enable or of READY, or at the first edge that saw bias_ok. It
    // reads -1 until then, and takes zero-width pulses as well.
    int  edges;
    int  mark;
    int  bias_rise;
    int  bias_fall;
    int  follow_rise;
    int  follow_fall;
    int  ready_rise;
    int  ok_edge;
    real iout_at_ready;
    logic [5:0] trim_at_bias;

    always @(posedge CLK) begin
        edges = edges + 1;
        if (ok_edge < 0 && dut.bias_ok_n === 1'b0) ok_edge = edges - mark;
    end

    always @(posedge dut.sequencer.bias_en) #0.001 trim_at_bias = dut.sequencer.trim;

    always @(posedge dut.bias_en) if (bias_rise < 0)   bias_rise   = edges - mark;
    always @(negedge dut.bias_en) if (bias_fall < 0)   bias_fall   = edges - mark;
    always @(posedge dut.fol_en)  if (follow_rise < 0) follow_rise = edges - mark;
    always @(negedge dut.fol_en)  if (follow_fall < 0) follow_fall = edges - mark;

    always @(posedge READY) begin
        if (ready_rise < 0) begin
            ready_rise    = edges - mark;
            iout_at_ready = IOUT;
        end
    end

    // ------------------------------------------------------------------------
    // Failures
    // ------------------------------------------------------------------------
    string case_name;
    int    failures;
    int    case_failures;

    task automatic fail(input string what);
        failures      = failures + 1;
        case_failures = case_failures + 1;
        $display("FAIL %0s at %0.3f ns: %0s", case_name, $realtime, what);
    endtask

    task automatic begin_case(input string name);
        case_name     = name;
        case_failures = 0;
    endtask

    task automatic end_case();
        if (case_failures == 0) $display("case %0s passed", case_name);
        else                    $display("case %0s failed %0d checks", case_name, case_failures);
    endtask

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------
    // Icarus 13 reads $isunknown of a concatenation as true whatever its
    // bits, so the bits are reduced by XOR, which is X for any X or Z.
    function automatic logic unknown(input logic [23:0] bits);
        return (^bits) === 1'bx;
    endfunction

    // No output may move while frozen is set, with CLK stopped, and none
    // may be X or Z once known is set at the first reset.
    logic frozen;
    logic known;

    always @(READY or dut.bias_en or dut.fol_en or dut.sequencer.bias_en
             or dut.sequencer.fol_en or dut.sequencer.ready or dut.sequencer.trim
             or TRIM_OUT or CAL_FAIL) begin
        if (frozen === 1'b1)
            fail("an output moved while CLK was stopped");
        if (known === 1'b1 && unknown({READY, dut.bias_en, dut.fol_en, dut.sequencer.bias_en,
                                       dut.sequencer.fol_en, dut.sequencer.ready,
                                       dut.sequencer.trim, TRIM_OUT, CAL_FAIL}))
            fail($sformatf("unknown output: READY %b, bias_en %b, fol_en %b, seq %b%b%b, trim %b, TRIM_OUT %b, CAL_FAIL %b",
                           READY, dut.bias_en, dut.fol_en, dut.sequencer.bias_en,
                           dut.sequencer.fol_en, dut.sequencer.ready, dut.sequencer.trim,
                           TRIM_OUT, CAL_FAIL));
    end

    // READY is never high without bias_ok, in power-down or in reset. Each
    // look comes 1 ps after a change, once the zero-delay logic is through.
    always @(READY or dut.bias_ok_n or PD or RST_N) begin
        #0.001;
        if (READY === 1'b1 && (dut.bias_ok_n !== 1'b0 || PD !== 1'b0 || RST_N !== 1'b1))
            fail($sformatf("READY high with bias_ok_n %b, PD %b, RST_N %b", dut.bias_ok_n, PD, RST_N));
    end

    // a run stopped by the time limit prints no failures line, and fails
    initial begin
        #(LIMIT_NS);
        $display("TIMEOUT in case %0s: %0.0f ns of simulated time reached", case_name, LIMIT_NS);
        $finish;
    end

    // ------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------
    task automatic mark_now();
        mark        = edges;
        bias_rise   = -1;
        bias_fall   = -1;
        follow_rise = -1;
        follow_fall = -1;
        ready_rise  = -1;
        ok_edge     = -1;
    endtask

    // n rising edges of CLK, then on to LEAD_NS before the next
    task automatic cycles(input int n);
        repeat (n) @(posedge CLK);
        #(PERIOD_NS - LEAD_NS);
    endtask

    // on to the next point LEAD_NS before a rising edge, if not there
    task automatic align();
        real phase;
        phase = $realtime - PERIOD_NS / 2.0 + LEAD_NS;
        phase = phase - PERIOD_NS * $floor(phase / PERIOD_NS);
        if (phase > 0.0005) #(PERIOD_NS - phase);
    endtask

    // settled IOUT at the present sensor values with trim word t applied
    function automatic real expected_iout(input int t);
        return gm * (dut.GAIN_OXI * (OXI_S - 0.8) - dut.GAIN_NIT * (NIT_S - 0.8)
                     + 1.0e-3 * (dut.OFFSET_MV + 1.0e-3 * dut.DRIFT_UV_PER_K * (dut.TEMP_C - 27.0)
                                 + dut.TRIM_STEP_MV * t))
               + 1.0e-9 * dut.IOUT0_NA;
    endfunction

    function automatic real input_referred(input real current);
        return current / gm;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // READY, both enables and the analog side all off
    task automatic check_off(input string when);
        if (READY !== 1'b0)       fail($sformatf("READY %b %0s", READY, when));
        if (dut.bias_en !== 1'b0) fail($sformatf("bias_en %b %0s", dut.bias_en, when));
        if (dut.fol_en !== 1'b0)  fail($sformatf("fol_en %b %0s", dut.fol_en, when));
        if (!(IOUT == 0.0))       fail($sformatf("IOUT %g A %0s", IOUT, when));
        if (!(NIT_D == 0.0 && OXI_D == 0.0))
            fail($sformatf("drains %g and %g V %0s", NIT_D, OXI_D, when));
    endtask

    task automatic check_state(input string state, input logic bias, input logic follow, input logic ready);
        if (dut.bias_en !== bias || dut.fol_en !== follow || READY !== ready)
            fail($sformatf("not in %0s: bias_en %b, fol_en %b, READY %b",
                           state, dut.bias_en, dut.fol_en, READY));
    endtask

    // PD pulse, with the mark set when VDDS is up again
    task automatic pd_pulse();
        PD = 1'b1;
        #0.001;
        check_off("at once after PD rose");
        #(PULSE_NS - 0.001);
        check_off("with PD high");
        if (dut.sequencer.trim !== 6'd0) fail($sformatf("trim %b with PD high", dut.sequencer.trim));
        PD = 1'b0;
        @(posedge dut.vdds_up);
        mark_now();
    endtask

    // RST_N pulse, with the mark set at its release
    task automatic reset_pulse();
        RST_N = 1'b0;
        #0.001;
        check_off("at once after RST_N fell");
        #(PULSE_NS - 0.001);
        check_off("with RST_N low");
        RST_N = 1'b1;
        mark_now();
    endtask

    // into a state of a fresh sequence, or READY as every case leaves it
    task automatic enter(input int state);
        case (state)
            0: begin
                pd_pulse();
                cycles(1);
                check_state("OFF", 1'b0, 1'b0, 1'b0);
            end
            1: begin
                pd_pulse();
                cycles(bias_edge + 2);
                check_state("BIAS", 1'b1, 1'b0, 1'b0);
            end
            2: begin
                pd_pulse();
                cycles(follow_edge + 5);
                check_state("SETTLE", 1'b1, 1'b1, 1'b0);
            end
            default: check_state("READY", 1'b1, 1'b1, 1'b1);
        endcase
    endtask

    // Waits for READY (or the edges in which it should have risen and ten
    // more) and holds the edges since the mark at which the enables fell
    // and each of them rose against those expected. off_at is -1 where the
    // enables are low at the mark already. IOUT must be within SETTLED_V of
    // its final value, input-referred, as READY rises.
    task automatic expect_wake(input int off_at, input int bias_at, input int follow_at, input int ready_at);
        while (ready_rise < 0 && edges - mark < ready_at + 10) @(posedge CLK);
        align();
        if (off_at >= 0 && (bias_fall != off_at || follow_fall != off_at))
            fail($sformatf("enables fell at edges %0d and %0d, expected %0d", bias_fall, follow_fall, off_at));
        if (bias_rise != bias_at)
            fail($sformatf("bias_en rose at edge %0d, expected %0d", bias_rise, bias_at));
        if (follow_rise != follow_at)
            fail($sformatf("fol_en rose at edge %0d, expected %0d", follow_rise, follow_at));
        if (ready_rise != ready_at)
            fail($sformatf("READY rose at edge %0d, expected %0d", ready_rise, ready_at));
        if (!(bias_rise >= 0 && bias_rise < follow_rise && follow_rise < ready_rise))
            fail($sformatf("order of bias_en, fol_en, READY: edges %0d, %0d, %0d", bias_rise, follow_rise, ready_rise));
        if (ready_rise >= 0 && !(magnitude(input_referred(iout_at_ready - iout_final)) <= SETTLED_V))
            fail($sformatf("IOUT %0.3f mV from its final value at READY, input-referred",
                           1.0e3 * input_referred(iout_at_ready - iout_final)));
        $display("  %0s: bias_en at edge %0d, fol_en at %0d, READY at %0d, IOUT %0.4f mV from final",
                 case_name, bias_rise, follow_rise, ready_rise, 1.0e3 * input_referred(iout_at_ready - iout_final));
    endtask

    // ------------------------------------------------------------------------
    // Trim search
    // ------------------------------------------------------------------------
    // FAILED stands for a search that must end with CAL_FAIL.
    localparam int FAILED = -99;

    // The word the search must find from the converter: the largest T whose
    // output lies below zero, if T + 1 exists and lies above.
    function automatic int expected_word();
        int word;
        word = FAILED;
        for (int t = -32; t <= 31; t++)
            if (expected_iout(t) < 0.0) word = t;
        return (word == 31) ? FAILED : word;
    endfunction

    // At pH 7, a nitride shift that puts the output's zero at T = crossing.
    // A crossing half-way between two codes leaves each decision a margin
    // of half a step.
    task automatic set_offset(input real crossing);
        real base;
        ph        = 7.0;
        nit_shift = 0.0;
        #0.001;
        base      = input_referred(expected_iout(0));
        nit_shift = (-1.0e-3 * dut.TRIM_STEP_MV * crossing - base) / (1.0e-3 * NIT_MV * dut.GAIN_NIT);
        #0.001;
        align();
    endtask

    // TRIM_OUT, the applied word and CAL_FAIL against a search's outcome
    task automatic check_trim(input logic failed, input int word);
        if (CAL_FAIL !== failed)
            fail($sformatf("CAL_FAIL %b, expected %b", CAL_FAIL, failed));
        if (TRIM_OUT !== 6'(word))
            fail($sformatf("TRIM_OUT %0d (%b), expected %0d", $signed(TRIM_OUT), TRIM_OUT, word));
        if (dut.sequencer.trim !== 6'(word))
            fail($sformatf("trim %0d (%b), expected %0d", $signed(dut.sequencer.trim), dut.sequencer.trim, word));
        $display("  %0s: TRIM_OUT %0d, CAL_FAIL %b", case_name, $signed(TRIM_OUT), CAL_FAIL);
    endtask

    // A calibrating wake-up from a PD pulse. A good search ends at the
    // seventh step, a failed one a step later with TRIM_IN applied; the
    // output then settles to the word that READY comes with.
    task automatic expect_search(input int word, input logic [5:0] word_in);
        logic failed;
        int   applied;
        failed  = (word == FAILED);
        applied = failed ? int'($signed(word_in)) : word;
        CAL     = 1'b1;
        TRIM_IN = word_in;
        pd_pulse();
        iout_final = expected_iout(applied);
        expect_wake(-1, bias_edge, follow_edge, failed ? fallback_ready_edge : search_ready_edge);
        if (trim_at_bias !== 6'b100000)
            fail($sformatf("trim %b as BIAS began, expected -32", trim_at_bias));
        check_trim(failed, applied);
        #(STOP_NS);
        if (!(magnitude(input_referred(IOUT - iout_final)) <= EXACT_V))
            fail($sformatf("IOUT %g A settled, %g A expected with T = %0d", IOUT, iout_final, applied));
        align();
    endtask

    // a good search at a crossing, whose word is checked first
    task automatic search_at(input real crossing, input int word);
        set_offset(crossing);
        if (expected_word() != word)
            fail($sformatf("the bench's offset gives word %0d, not %0d", expected_word(), word));
        expect_search(word, 6'd5);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    string names [4] = '{"off", "bias", "settle", "ready"};
    int    bad;
    int    end_codes        [2] = '{-32, 31};
    int    found_codes      [9] = '{-32, -31, -17, -1, 0, 1, 12, 29, 30};
    real   beyond_crossings [3] = '{-33.5, 31.5, 40.5};

    initial begin
        failures      = 0;
        case_failures = 0;
        case_name     = "start";
        edges         = 0;
        frozen        = 1'b0;
        known         = 1'b0;
        clock_on      = 1'b1;
        VDDA          = VDDA_V;
        VDDD          = VDDD_V;
        ph            = PH;
        nit_shift     = 0.0;
        CAL           = 1'b0;
        TRIM_IN       = 6'd0;
        sign_source   = CONVERTER;
        mark_now();

        bias_cycles       = dut.sequencer.BIAS_CYCLES;
        settle_cycles     = dut.sequencer.SETTLE_CYCLES;
        bias_edge         = SYNC_EDGES + 1;
        follow_edge       = bias_edge + bias_cycles + 1;
        ready_edge        = follow_edge + settle_cycles + 1;
        rerun_bias_edge   = 2;
        rerun_follow_edge = rerun_bias_edge + bias_cycles + 1;
        rerun_ready_edge  = rerun_follow_edge + settle_cycles + 1;
        step_cycles         = dut.sequencer.STEP_CYCLES;
        search_ready_edge   = ready_edge + 7 * step_cycles;
        fallback_ready_edge = search_ready_edge + step_cycles;
        gm                = 1.0e-6 * dut.GM_US;

        // settled output, from the model's equation at the sensors' values
        #1;
        iout_final = expected_iout(0);
        #(LEAD_NS - 1.0);

        // reset and power-down from unknown CLK, RST_N and PD
        begin_case("reset");
        RST_N = 1'b0;
        PD    = 1'b1;
        #0.001;
        check_off("at once after RST_N and PD");
        known = 1'b1;
        if (unknown({READY, dut.bias_en, dut.fol_en, dut.sequencer.bias_en,
                     dut.sequencer.fol_en, dut.sequencer.ready}))
            fail("unknown output after RST_N and PD");
        #(2.0 * PERIOD_NS - 0.001);
        RST_N = 1'b1;
        cycles(2);
        check_off("with PD high");
        end_case();

        // normal wake-up
        begin_case("wake");
        PD = 1'b0;
        @(posedge dut.vdds_up);
        mark_now();
        expect_wake(-1, bias_edge, follow_edge, ready_edge);
        #(FINAL_NS);
        if (!(magnitude(input_referred(IOUT - iout_final)) <= EXACT_V))
            fail($sformatf("IOUT %g A settled, %g A from the model's equation", IOUT, iout_final));
        end_case();

        // PD pulse in each state
        for (int state = 0; state < 4; state++) begin
            begin_case({"pd_in_", names[state]});
            enter(state);
            pd_pulse();
            expect_wake(-1, bias_edge, follow_edge, ready_edge);
            end_case();
        end

        // RST_N low in each state
        for (int state = 0; state < 4; state++) begin
            begin_case({"reset_in_", names[state]});
            enter(state);
            reset_pulse();
            expect_wake(-1, bias_edge, follow_edge, ready_edge);
            end_case();
        end

        // bias_ok held low, VDDA below the trip, then VDDA back
        begin_case("bias_ok_held_low");
        PD = 1'b1;
        #(PULSE_NS);
        VDDA = VDDA_LOW_V;
        PD   = 1'b0;
        @(posedge dut.vdds_up);
        mark_now();
        bad = 0;
        repeat (HELD_EDGES) begin
            cycles(1);
            if (dut.sequencer.bias_en !== 1'b1 && edges - mark >= bias_edge) bad = bad + 1;
            if (dut.sequencer.fol_en !== 1'b0 || READY !== 1'b0 || dut.bias_ok_n !== 1'b1) bad = bad + 1;
        end
        if (bad > 0) fail($sformatf("%0d looks outside BIAS without bias_ok", bad));
        if (ready_rise >= 0) fail("READY rose without bias_ok");
        check_off("with VDDA below the trip");
        begin
            int back;
            int ok_at;
            back  = edges - mark;
            ok_at = back + int'($floor((1000.0 * BIAS_US - LEAD_NS) / PERIOD_NS)) + 2;
            VDDA  = VDDA_V;
            expect_wake(-1, back, ok_at + 2, ok_at + 2 + settle_cycles + 1);
            if (ok_edge != ok_at) fail($sformatf("bias_ok seen at edge %0d, expected %0d", ok_edge, ok_at));
        end
        end_case();

        // bias_ok lost in SETTLE and in READY with CLK stopped
        for (int state = 2; state < 4; state++) begin
            begin_case({"bias_ok_lost_clock_stopped_in_", names[state]});
            enter(state);
            clock_on = 1'b0;
            #(PULSE_NS);
            mark_now();
            VDDA = VDDA_LOW_V;
            #0.001;
            check_off("at once after VDDA fell below the trip");
            if (dut.bias_ok_n !== 1'b1) fail("bias_ok not lost with VDDA below the trip");
            #(2.0 * PULSE_NS - 0.001);
            VDDA = VDDA_V;
            #(STOP_NS);
            if (dut.bias_ok_n !== 1'b0) fail("bias_ok not back with VDDA");
            if (READY !== 1'b0 || ready_rise >= 0) fail("READY rose again with CLK stopped");
            clock_on = 1'b1;
            mark_now();
            expect_wake(1, rerun_bias_edge, rerun_follow_edge, rerun_ready_edge);
            end_case();
        end

        // CLK stopped and restarted in each state
        for (int state = 0; state < 4; state++) begin
            logic bias;
            logic follow;
            logic ready;
            begin_case({"clock_stopped_in_", names[state]});
            enter(state);
            bias     = dut.bias_en;
            follow   = dut.fol_en;
            ready    = READY;
            clock_on = 1'b0;
            frozen   = 1'b1;
            #(STOP_NS);
            frozen   = 1'b0;
            check_state(names[state], bias, follow, ready);
            clock_on = 1'b1;
            if (state < 3) begin
                expect_wake(-1, bias_edge, follow_edge, ready_edge);
            end else begin
                frozen = 1'b1;
                cycles(20);
                frozen = 1'b0;
                check_state("READY", 1'b1, 1'b1, 1'b1);
            end
            end_case();
        end

        // CAL low, TRIM_IN at both end codes
        foreach (end_codes[index]) begin
            begin_case($sformatf("cal_low_trim_in_%0d", end_codes[index]));
            ph          = PH;
            nit_shift   = 0.0;
            sign_source = CONVERTER;
            CAL         = 1'b0;
            TRIM_IN     = 6'(end_codes[index]);
            pd_pulse();
            iout_final = expected_iout(end_codes[index]);
            expect_wake(-1, bias_edge, follow_edge, ready_edge);
            if (trim_at_bias !== TRIM_IN)
                fail($sformatf("trim %b as BIAS began, expected TRIM_IN %b", trim_at_bias, TRIM_IN));
            check_trim(1'b0, end_codes[index]);
            end_case();
        end

        // good searches across the range
        sign_source = CONVERTER;
        foreach (found_codes[index]) begin
            begin_case($sformatf("search_finds_%0d", found_codes[index]));
            search_at(found_codes[index] + 0.5, found_codes[index]);
            end_case();
        end

        // offsets beyond each end, and at the top code, which has no code
        // above it to check
        foreach (beyond_crossings[index]) begin
            begin_case($sformatf("search_crossing_at_%0.1f", beyond_crossings[index]));
            set_offset(beyond_crossings[index]);
            if (expected_word() != FAILED)
                fail($sformatf("the bench's offset gives word %0d", expected_word()));
            expect_search(FAILED, 6'(-7));
            end_case();
        end

        // SIGN stuck at each level and toggling, at an offset the
        // converter would null
        for (int source = STUCK_LOW; source <= TOGGLING; source++) begin
            sign_source = sign_source_t'(source);
            begin_case({"sign_", source == STUCK_LOW ? "stuck_low" : source == STUCK_HIGH ? "stuck_high" : "toggling"});
            set_offset(3.5);
            expect_search(FAILED, 6'(-2));
            end_case();
        end
        sign_source = CONVERTER;

        // PD pulse in the search, then a whole search
        begin_case("pd_in_search");
        set_offset(-12.5);
        CAL     = 1'b1;
        TRIM_IN = 6'd9;
        pd_pulse();
        cycles(ready_edge + 3 * step_cycles + 5);
        check_state("SEARCH", 1'b1, 1'b1, 1'b0);
        expect_search(-13, 6'd9);
        end_case();

        // bias_ok lost in the search with CLK running, then a whole search
        // with the mode and word held from the release
        begin_case("bias_ok_lost_in_search");
        set_offset(21.5);
        CAL     = 1'b1;
        TRIM_IN = 6'(-4);
        pd_pulse();
        cycles(ready_edge + 4 * step_cycles + 7);
        check_state("SEARCH", 1'b1, 1'b1, 1'b0);
        CAL     = 1'b0;
        TRIM_IN = 6'd17;
        VDDA    = VDDA_LOW_V;
        #0.001;
        if (READY !== 1'b0 || dut.bias_en !== 1'b0) fail("READY or bias_en high with VDDA below the trip");
        #(2.0 * PULSE_NS - 0.001);
        if (READY !== 1'b0 || CAL_FAIL !== 1'b0) fail("READY or CAL_FAIL high while bias_ok was lost");
        align();
        mark_now();
        VDDA = VDDA_V;
        begin
            int ok_at;
            ok_at      = int'($floor((1000.0 * BIAS_US - LEAD_NS) / PERIOD_NS)) + 2;
            iout_final = expected_iout(21);
            expect_wake(-1, 0, ok_at + 2, ok_at + 2 + settle_cycles + 1 + 7 * step_cycles);
            if (ok_edge != ok_at) fail($sformatf("bias_ok seen at edge %0d, expected %0d", ok_edge, ok_at));
        end
        check_trim(1'b0, 21);
        end_case();

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
