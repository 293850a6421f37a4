// ============================================================================
// model_tb.sv    model output per pH at one corner
// ============================================================================
// params.svh, written by benches/model.tcl into the run's folder, gives the
// supplies and the parameter list measured on the transistors.
`timescale 1ns / 1ps
`include "params.svh"

module model_tb;

    localparam real READY_LIMIT_NS = 400000.0;
    localparam real HOLD_NS        = 200000.0;

    real        vdda;
    real        vddd;
    real        ph;
    real        nit_s;
    real        oxi_s;
    real        nit_d;
    real        oxi_d;
    real        iout;
    real        iout_401;
    real        iout_1001;
    real        released_ns;
    logic       clk;
    logic       rst_n;
    logic       pd;
    logic       ready;
    logic       cal;
    logic       sign;
    logic [5:0] trim_in;
    logic [5:0] trim_out;
    logic       cal_fail;

    // sensors, both held at 0.8 V at pH 7
    isfet #(.SLOPE_MV(55.0), .BOW_MV(0.0)) nitride (.PH(ph), .S(nit_s));
    isfet #(.SLOPE_MV(30.0), .BOW_MV(1.0)) oxide   (.PH(ph), .S(oxi_s));

    amiph #(`MODEL_PARAMETERS) dut (
        .VDDA     (vdda),
        .VDDD     (vddd),
        .NIT_S    (nit_s),
        .OXI_S    (oxi_s),
        .NIT_D    (nit_d),
        .OXI_D    (oxi_d),
        .IOUT     (iout),
        .CLK      (clk),
        .RST_N    (rst_n),
        .PD       (pd),
        .READY    (ready),
        .CAL      (cal),
        .SIGN     (sign),
        .TRIM_IN  (trim_in),
        .TRIM_OUT (trim_out),
        .CAL_FAIL (cal_fail)
    );

    // converter stand-in
    always @* sign = (iout > 0.0);

    // 1 MHz clock
    initial clk = 1'b0;
    always #500 clk = ~clk;

    initial begin
        vdda  = `MODEL_VDDA;
        vddd    = `MODEL_VDDD;
        ph      = 7.0;
        rst_n   = 1'b0;
        pd      = 1'b1;
        cal     = 1'b1;
        trim_in = 6'd0;

        // reset, then the PD release and a calibrating wake-up at pH 7
        #2000 rst_n = 1'b1;
        #3000 pd = 1'b0;
        released_ns = $realtime;

        while (ready !== 1'b1 && $realtime - released_ns < READY_LIMIT_NS) #100;
        if (ready !== 1'b1) begin
            $display("READY never rose within %0.0f us of the PD release", READY_LIMIT_NS / 1000.0);
            $finish;
        end
        $display("ready_us = %0.6f", ($realtime - released_ns) / 1000.0);
        $display("model_trim_word = %0d", $signed(trim_out));
        $display("model_cal_fail = %0d", cal_fail);

        // each pH held long against the settling time constant
        ph = 4.01;
        #(HOLD_NS) iout_401 = iout;
        ph = 10.01;
        #(HOLD_NS) iout_1001 = iout;
        if (ready !== 1'b1) begin
            $display("READY fell during the pH steps");
            $finish;
        end

        $display("model_iout_401_ua = %0.9f", iout_401 * 1.0e6);
        $display("model_iout_1001_ua = %0.9f", iout_1001 * 1.0e6);
        $display("MODEL DONE");
        $finish;
    end

endmodule
