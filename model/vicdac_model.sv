// =============================================================================
// vicdac_model.sv  Real-number model of the VICDAC channel
// =============================================================================

`timescale 1ns / 1ps

module vicdac_model #(
    parameter real TEMP_C      = 27.0,
    parameter real FS_GAIN     = 1.0,
    parameter real OFFSET_MV   = 0.0,
    parameter real T_BIAS_NS   = 200.0,
    parameter real F_CROSS_MHZ = 10.0,
    parameter real PM_DEG      = 60.0,
    parameter real TAU_MUTE_NS = 5.0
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

    localparam real K_BOLTZMANN = 1.380649e-23;
    localparam real Q_ELECTRON  = 1.602176634e-19;
    localparam real PI          = 3.14159265358979;
    localparam real STEP_NS     = 0.05;

    // Full scale of the ideal channel: 9 ln 8 / 400 VT a code step
    localparam real FS_OVER_VT  = 63.0 * 9.0 * 1.0397207708 / 200.0;

    real vt;
    real vc_target;
    real slope;
    real omega_c;
    real pole_2;
    real omega_u;
    real omega_n;
    real zeta;
    real t_release;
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

    // Vc = (2 code - 63) Iu Rf, with Iu Rf proportional to VT
    assign vt        = K_BOLTZMANN * (TEMP_C + 273.15) / Q_ELECTRON;
    assign vc_target = FS_GAIN * FS_OVER_VT * vt * (2.0 * code - 63.0) / 63.0
                     + OFFSET_MV * 1e-3;

    // -------------------------------------------------------------------------
    // Closed loop as a two-pole system
    // -------------------------------------------------------------------------

    // A loop gain wu / (s (1 + s/p2)) with crossover wc and margin PM has
    // p2 = wc tan(PM) and wu = wc sqrt(1 + (wc/p2)^2). The closed loop is then
    // s^2 + p2 s + wu p2, so wn = sqrt(wu p2) and zeta = p2 / (2 wn).
    initial begin
        omega_c = 2.0 * PI * F_CROSS_MHZ * 1e-3;
        pole_2  = omega_c * $tan(PM_DEG * PI / 180.0);
        omega_u = omega_c * $sqrt(1.0 + (omega_c / pole_2) ** 2);
        omega_n = $sqrt(omega_u * pole_2);
        zeta    = pole_2 / (2.0 * omega_n);
    end

    // -------------------------------------------------------------------------
    // Bias start-up
    // -------------------------------------------------------------------------

    always @(pd) begin
        if (pd) begin
            biased = 1'b0;
        end else begin
            t_release = $realtime;
        end
    end

    always @(posedge clk or negedge pd) begin
        if (!pd && !biased && $realtime - t_release >= T_BIAS_NS)
            biased = 1'b1;
    end

    // -------------------------------------------------------------------------
    // Output
    // -------------------------------------------------------------------------

    // Power-down and mute short the outputs with the switch's time constant.
    // Otherwise Vc follows its target through the closed loop, and the state
    // is integrated in fixed steps.
    initial begin
        vc     = 0.0;
        slope  = 0.0;
        biased = 1'b0;
        t_release = 0.0;
        forever begin
            #(STEP_NS);
            if (pd || mute || !biased) begin
                vc    = vc - vc * STEP_NS / TAU_MUTE_NS;
                slope = 0.0;
            end else begin
                slope = slope + STEP_NS * (omega_n ** 2 * (vc_target - vc)
                                           - 2.0 * zeta * omega_n * slope);
                vc    = vc + STEP_NS * slope;
            end
        end
    end

endmodule
