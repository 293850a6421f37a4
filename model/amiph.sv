// ============================================================================
// amiph.sv    real-number model of the amiph macro
// ============================================================================
`timescale 1ns / 1ps

module amiph #(
    // wake-up counts of the sequencer
    parameter int  BIAS_CYCLES    = 4,
    parameter int  SETTLE_CYCLES  = 26,
    parameter int  STEP_CYCLES    = 20,

    // channels
    parameter real GAIN_NIT       = 1.0,
    parameter real GAIN_OXI       = 1.0,
    parameter real VDS_V          = 0.4,

    // converter
    parameter real GM_US          = 50.0,
    parameter real IOUT0_NA       = 0.0,
    parameter real IOUT_FS_UA     = 20.0,

    // offset and drift, input-referred
    parameter real OFFSET_MV      = 0.0,
    parameter real DRIFT_UV_PER_K = 0.0,
    parameter real TEMP_C         = 27.0,

    // trim, input-referred per step of T
    parameter real TRIM_STEP_MV   = 0.25,

    // timing
    parameter real VDDS_US        = 1.0,
    parameter real BIAS_US        = 3.0,
    parameter real SETTLE1_US     = 13.6,
    parameter real SETTLE10_US    = 9.0,

    // supplies
    parameter real VDDA_TRIP_V    = 2.4,
    parameter real IDDA_MA        = 0.65,
    parameter real IDDD_UA        = 1.0,
    parameter real IDDA_PD_NA     = 66.0,
    parameter real IDDD_PD_NA     = 1.3
) (
    input  real        VDDA,
    input  real        VDDD,
    input  real        NIT_S,
    input  real        OXI_S,
    output real        NIT_D,
    output real        OXI_D,
    output real        IOUT,
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       PD,
    output logic       READY,
    input  logic       CAL,
    input  logic       SIGN,
    input  logic [5:0] TRIM_IN,
    output logic [5:0] TRIM_OUT,
    output logic       CAL_FAIL
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------
    localparam real SOURCE_PH7_V = 0.8;
    localparam real VDDD_MIN_V   = 0.8;
    localparam real STEP_NS      = 50.0;

    // One exponential through the 10 mV and 1 mV points of the settling.
    // The transistors approach from the positive side after a slew, so the
    // start lies above the final value and IOUT is held to the converter's
    // full scale until the error has come down.
    localparam real TAU_NS       = 1000.0 * (SETTLE1_US - SETTLE10_US) / $ln(10.0);
    localparam real START_ERR_V  = 1.0e-3 * $exp(1000.0 * SETTLE1_US / TAU_NS);

    initial begin
        if (!(SETTLE10_US > 0.0 && SETTLE1_US > SETTLE10_US))
            $fatal(1, "amiph: SETTLE1_US must exceed SETTLE10_US, both positive");
    end

    // ------------------------------------------------------------------------
    // Switched logic supply and sequencer
    // ------------------------------------------------------------------------
    logic       vddd_on;
    logic       vdds_up;
    logic       bias_en_s;
    logic       fol_en_s;
    logic       ready_s;
    logic       bias_ok_n;
    logic [5:0] trim_s;
    logic [5:0] trim_out_s;
    logic       cal_fail_s;

    assign vddd_on = (VDDD >= VDDD_MIN_V);

    // pd_switch: VDDS rises VDDS_US after the header turns on, and falls at once
    logic vdds_request;
    logic vdds_timed;
    real  vdds_since_ns;

    assign vdds_request = ~PD & vddd_on;
    assign vdds_up      = vdds_request & vdds_timed;

    seq #(
        .BIAS_CYCLES   (BIAS_CYCLES),
        .SETTLE_CYCLES (SETTLE_CYCLES),
        .STEP_CYCLES   (STEP_CYCLES)
    ) sequencer (
        .clk       (CLK),
        .rst_n     (RST_N),
        .pd        (PD),
        .por_n     (vdds_up),
        .bias_ok_n (bias_ok_n),
        .cal       (CAL),
        .sign      (SIGN),
        .trim_in   (TRIM_IN),
        .bias_en   (bias_en_s),
        .fol_en    (fol_en_s),
        .ready     (ready_s),
        .trim      (trim_s),
        .trim_out  (trim_out_s),
        .cal_fail  (cal_fail_s)
    );

    // outputs clamped low while VDDS is down
    assign READY    = ready_s & vdds_up;
    assign TRIM_OUT = trim_out_s & {6{vdds_up}};
    assign CAL_FAIL = cal_fail_s & vdds_up;

    // ------------------------------------------------------------------------
    // Enables in the VDDA domain and bias_ok
    // ------------------------------------------------------------------------
    logic vdda_ok;
    logic bias_en;
    logic fol_en;
    logic bias_ok;

    assign vdda_ok = (VDDA >= VDDA_TRIP_V);
    assign bias_en = bias_en_s & vdds_up & vdda_ok;
    assign fol_en  = fol_en_s & vdds_up & vdda_ok;

    // bias_ok rises BIAS_US after the bias starts and falls at once
    logic bias_timed;
    real  bias_since_ns;

    assign bias_ok   = bias_en & bias_timed;
    assign bias_ok_n = ~(bias_ok & vdds_up);

    // ------------------------------------------------------------------------
    // Channels and converter
    // ------------------------------------------------------------------------
    // trim's input-referred shift
    real trim_mv;

    always_comb trim_mv = TRIM_STEP_MV * $itor($signed(trim_s));

    // input-referred differential input, settled
    // A rising T raises IOUT, as a rising nitride threshold does.
    function automatic real settled_input();
        return GAIN_OXI * (OXI_S - SOURCE_PH7_V) - GAIN_NIT * (NIT_S - SOURCE_PH7_V)
               + 1.0e-3 * (OFFSET_MV + 1.0e-3 * DRIFT_UV_PER_K * (TEMP_C - 27.0)
                           + trim_mv);
    endfunction

    real  input_v;
    real  last_ns;
    logic was_on;
    logic was_requested;
    logic was_biased;
    // supply currents, read hierarchically by the chip's benches
    /* verilator lint_off UNUSEDSIGNAL */
    real  idda;
    real  iddd;
    /* verilator lint_on UNUSEDSIGNAL */

    initial begin
        vdds_timed    = 1'b0;
        bias_timed    = 1'b0;
        vdds_since_ns = 0.0;
        bias_since_ns = 0.0;
        input_v       = 0.0;
        last_ns       = 0.0;
        was_on        = 1'b0;
        was_requested = 1'b0;
        was_biased    = 1'b0;
        IOUT          = 0.0;
        NIT_D         = 0.0;
        OXI_D         = 0.0;
    end

    // Timers and outputs advance in steps of STEP_NS and at every input
    // change, so the start-up times resolve to one step. The channel
    // outputs settle as one exponential towards the sensors' present
    // values, starting START_ERR_V short of them when fol_en rises.
    task automatic update();
        real target;
        if (vdds_request === 1'b1 && !was_requested) vdds_since_ns = $realtime;
        if (bias_en === 1'b1 && !was_biased)         bias_since_ns = $realtime;
        was_requested = (vdds_request === 1'b1);
        was_biased    = (bias_en === 1'b1);
        vdds_timed    = was_requested && ($realtime - vdds_since_ns >= 1000.0 * VDDS_US);
        bias_timed    = was_biased && ($realtime - bias_since_ns >= 1000.0 * BIAS_US);

        target = settled_input();
        if (fol_en === 1'b1 && !was_on) input_v = target + START_ERR_V;
        else input_v = target + (input_v - target) * $exp(-($realtime - last_ns) / TAU_NS);
        last_ns = $realtime;
        was_on  = (fol_en === 1'b1);

        if (was_on) begin
            IOUT  = 1.0e-6 * GM_US * input_v + 1.0e-9 * IOUT0_NA;
            if (IOUT >  1.0e-6 * IOUT_FS_UA) IOUT =  1.0e-6 * IOUT_FS_UA;
            if (IOUT < -1.0e-6 * IOUT_FS_UA) IOUT = -1.0e-6 * IOUT_FS_UA;
            NIT_D = NIT_S + VDS_V;
            OXI_D = OXI_S + VDS_V;
        end else begin
            IOUT  = 0.0;
            NIT_D = 0.0;
            OXI_D = 0.0;
        end
    endtask

    always #(STEP_NS) update();
    always @(NIT_S or OXI_S or fol_en or vdds_request or bias_en or trim_mv) update();

    // ------------------------------------------------------------------------
    // Supply currents by mode
    // ------------------------------------------------------------------------
    always @* begin
        if (VDDA <= 0.0)          idda = 0.0;
        else if (bias_en === 1'b1) idda = 1.0e-3 * IDDA_MA;
        else                      idda = 1.0e-9 * IDDA_PD_NA;

        if (!vddd_on)             iddd = 0.0;
        else if (vdds_up === 1'b1) iddd = 1.0e-6 * IDDD_UA;
        else                      iddd = 1.0e-9 * IDDD_PD_NA;
    end

endmodule
