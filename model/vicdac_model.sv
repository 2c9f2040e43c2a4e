// =============================================================================
// vicdac_model.sv  Real-number model of the VICDAC channel
// =============================================================================

`timescale 1ns / 1ps

module vicdac_model #(
    parameter real TEMP_C        = 27.0,
    parameter real FS_GAIN       = 0.992,
    parameter real OFFSET_MV     = 0.0,
    parameter real T_BIAS_NS     = 203.0,
    parameter real ZETA          = 0.67,
    parameter real F_NATURAL_MHZ = 12.8,
    parameter real TAU_MUTE_NS   = 2.0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [7:0] count,
    input  logic [5:0] code,
    output real        vc,
    output logic       pd,
    output logic       mute,
    output logic       ready
);

    localparam real BOLTZMANN    = 1.380649e-23;
    localparam real CHARGE       = 1.602176634e-19;
    localparam real PI           = 3.14159265358979;
    localparam real TIME_STEP_NS = 0.05;

    real  vt;
    real  iu_rf;
    real  vc_target;
    real  slope;
    logic biased;

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------

    vicdac_seq sequencer (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .count (count),
        .pd    (pd),
        .mute  (mute),
        .ready (ready)
    );

    // -------------------------------------------------------------------------
    // Static transfer
    // -------------------------------------------------------------------------

    // Iu Rf = (9 ln 8 / 400) VT, scaled by the measured full-scale gain
    assign vt        = BOLTZMANN * (TEMP_C + 273.15) / CHARGE;
    assign iu_rf     = FS_GAIN * 9.0 * $ln(8.0) / 400.0 * vt;
    assign vc_target = (2.0 * code - 63.0) * iu_rf + OFFSET_MV * 1e-3;

    // -------------------------------------------------------------------------
    // Closed loop
    // -------------------------------------------------------------------------

    // Second order with the overshoot and peak time of the measured loop's
    // closed-loop step, in rad/ns
    localparam real OMEGA_N = 2.0 * PI * F_NATURAL_MHZ * 1e-3;

    localparam real MUTE_DECAY = $exp(-TIME_STEP_NS / TAU_MUTE_NS);

    // -------------------------------------------------------------------------
    // Bias start-up
    // -------------------------------------------------------------------------

    // The rails are ready T_BIAS_NS after pd falls, and lost at once when pd
    // rises again.
    initial biased = 1'b0;

    always @(negedge pd) begin : bias_start
        #(T_BIAS_NS) biased = 1'b1;
    end

    always @(posedge pd) begin
        disable bias_start;
        biased = 1'b0;
    end

    // -------------------------------------------------------------------------
    // Output
    // -------------------------------------------------------------------------

    // Parked, muted or unbiased, Vc decays to zero through the mute switch.
    // Otherwise it follows its target through the closed loop.
    initial begin
        vc    = 0.0;
        slope = 0.0;
    end

    always #(TIME_STEP_NS) begin
        if (pd !== 1'b0 || mute !== 1'b0 || !biased) begin
            vc    = vc * MUTE_DECAY;
            slope = 0.0;
        end else begin
            slope = slope + TIME_STEP_NS * (OMEGA_N ** 2 * (vc_target - vc)
                                            - 2.0 * ZETA * OMEGA_N * slope);
            vc    = vc + TIME_STEP_NS * slope;
        end
    end

endmodule
