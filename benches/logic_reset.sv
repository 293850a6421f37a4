// ============================================================================
// logic_reset.sv    reset and power-down from unknown inputs
// ============================================================================
`timescale 1ns / 1ps

module logic_reset;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------
    localparam real START_NS = 250.0;
    localparam real HOLD_NS  = 10000.0;
    localparam real LIMIT_NS = 1.0e5;

    // ------------------------------------------------------------------------
    // seq alone, every input unknown
    // ------------------------------------------------------------------------
    // One copy is cleared by rst_n and the other by pd. The inputs that
    // clear nothing stay unknown throughout.
    logic       clock;
    logic       bias_ok_n;
    logic       por_n;
    logic       cal;
    logic       sign;
    logic [5:0] trim_in;
    logic       rst_n    [2];
    logic       pd       [2];
    logic       bias_en  [2];
    logic       fol_en   [2];
    logic       ready    [2];
    logic [5:0] trim     [2];
    logic [5:0] trim_out [2];
    logic       cal_fail [2];

    for (genvar copy = 0; copy < 2; copy++) begin : alone
        seq sequencer (
            .clk       (clock),
            .rst_n     (rst_n[copy]),
            .pd        (pd[copy]),
            .por_n     (por_n),
            .bias_ok_n (bias_ok_n),
            .cal       (cal),
            .sign      (sign),
            .trim_in   (trim_in),
            .bias_en   (bias_en[copy]),
            .fol_en    (fol_en[copy]),
            .ready     (ready[copy]),
            .trim      (trim[copy]),
            .trim_out  (trim_out[copy]),
            .cal_fail  (cal_fail[copy])
        );
    end

    // ------------------------------------------------------------------------
    // Model, logic pins unknown
    // ------------------------------------------------------------------------
    // A real has no unknown value, so the supplies and sensors take their
    // nominal values. CLK, CAL, SIGN, TRIM_IN, and whichever of RST_N and
    // PD clears nothing, stay unknown.
    real        VDDA;
    real        VDDD;
    real        ph;
    real        NIT_S;
    real        OXI_S;
    real        NIT_D    [2];
    real        OXI_D    [2];
    real        IOUT     [2];
    logic       CLK;
    logic       RST_N    [2];
    logic       PD       [2];
    logic       READY    [2];
    logic       CAL;
    logic       SIGN;
    logic [5:0] TRIM_IN;
    logic [5:0] TRIM_OUT [2];
    logic       CAL_FAIL [2];

    isfet #(.SLOPE_MV(55.0), .BOW_MV(0.0)) nitride (.PH(ph), .S(NIT_S));
    isfet #(.SLOPE_MV(30.0), .BOW_MV(1.0)) oxide   (.PH(ph), .S(OXI_S));

    for (genvar copy = 0; copy < 2; copy++) begin : model
        amiph macro (
            .VDDA     (VDDA),
            .VDDD     (VDDD),
            .NIT_S    (NIT_S),
            .OXI_S    (OXI_S),
            .NIT_D    (NIT_D[copy]),
            .OXI_D    (OXI_D[copy]),
            .IOUT     (IOUT[copy]),
            .CLK      (CLK),
            .RST_N    (RST_N[copy]),
            .PD       (PD[copy]),
            .READY    (READY[copy]),
            .CAL      (CAL),
            .SIGN     (SIGN),
            .TRIM_IN  (TRIM_IN),
            .TRIM_OUT (TRIM_OUT[copy]),
            .CAL_FAIL (CAL_FAIL[copy])
        );
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    string names [2] = '{"RST_N", "PD"};
    int    failures;

    task automatic fail(input string what);
        failures = failures + 1;
        $display("FAIL reset at %0.3f ns: %0s", $realtime, what);
    endtask

    // every output of both copies known and low, IOUT a number and zero
    task automatic check(input string when);
        for (int copy = 0; copy < 2; copy++) begin
            if (bias_en[copy] !== 1'b0 || fol_en[copy] !== 1'b0 || ready[copy] !== 1'b0)
                fail($sformatf("seq by %0s %0s: bias_en %b, fol_en %b, ready %b", names[copy], when,
                               bias_en[copy], fol_en[copy], ready[copy]));
            if (trim[copy] !== 6'd0 || trim_out[copy] !== 6'd0 || cal_fail[copy] !== 1'b0)
                fail($sformatf("seq by %0s %0s: trim %b, trim_out %b, cal_fail %b", names[copy], when,
                               trim[copy], trim_out[copy], cal_fail[copy]));
            if (TRIM_OUT[copy] !== 6'd0 || CAL_FAIL[copy] !== 1'b0)
                fail($sformatf("model by %0s %0s: TRIM_OUT %b, CAL_FAIL %b", names[copy], when,
                               TRIM_OUT[copy], CAL_FAIL[copy]));
        end
        if (READY[0] !== 1'b0 || model[0].macro.bias_en !== 1'b0 || model[0].macro.fol_en !== 1'b0)
            fail($sformatf("model by RST_N %0s: READY %b, bias_en %b, fol_en %b", when,
                           READY[0], model[0].macro.bias_en, model[0].macro.fol_en));
        if (READY[1] !== 1'b0 || model[1].macro.bias_en !== 1'b0 || model[1].macro.fol_en !== 1'b0)
            fail($sformatf("model by PD %0s: READY %b, bias_en %b, fol_en %b", when,
                           READY[1], model[1].macro.bias_en, model[1].macro.fol_en));
        for (int copy = 0; copy < 2; copy++) begin
            if (!(IOUT[copy] == 0.0))
                fail($sformatf("model by %0s %0s: IOUT %g A", names[copy], when, IOUT[copy]));
            if (!(NIT_D[copy] == 0.0 && OXI_D[copy] == 0.0))
                fail($sformatf("model by %0s %0s: drains %g and %g V", names[copy], when,
                               NIT_D[copy], OXI_D[copy]));
        end
    endtask

    // a run stopped by the time limit prints no failures line, and fails
    initial begin
        #(LIMIT_NS);
        $display("TIMEOUT in the reset test: %0.0f ns of simulated time reached", LIMIT_NS);
        $finish;
    end

    initial begin
        failures = 0;
        VDDA     = 3.3;
        VDDD     = 1.2;
        ph       = 7.0;

        // RST_N in the first copy of each, PD in the second, both at once
        #(START_NS);
        rst_n[0] = 1'b0;
        pd[1]    = 1'b1;
        RST_N[0] = 1'b0;
        PD[1]    = 1'b1;
        #0.001;
        check("at once");
        #(HOLD_NS);
        check("held");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
