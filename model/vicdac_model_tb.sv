// =============================================================================
// vicdac_model_tb.sv  Model run of the wake-up, code step and mute
// =============================================================================

`timescale 1ns / 1ps

module vicdac_model_tb #(
    parameter real TEMP_C        = 27.0,
    parameter real FS_GAIN       = 0.992,
    parameter real OFFSET_MV     = 0.0,
    parameter real T_BIAS_NS     = 203.0,
    parameter real ZETA          = 0.67,
    parameter real F_NATURAL_MHZ = 12.8,
    parameter real TAU_MUTE_NS   = 2.0,
    parameter real EN_RISE_NS    = 500.0,
    parameter real CODE_STEP_NS  = 1200.0,
    parameter real EN_FALL_NS    = 1450.0,
    parameter real STOP_NS       = 1500.0,
    parameter int  HOLD          = 30,
    parameter int  CODE_FIRST    = 63,
    parameter int  CODE_SECOND   = 0
);

    logic       clk;
    logic       rst_n;
    logic       en;
    logic [5:0] code;
    logic       pd;
    logic       mute;
    logic       ready;
    real        vc;
    integer     table_file;

    vicdac_model #(
        .TEMP_C        (TEMP_C),
        .FS_GAIN       (FS_GAIN),
        .OFFSET_MV     (OFFSET_MV),
        .T_BIAS_NS     (T_BIAS_NS),
        .ZETA          (ZETA),
        .F_NATURAL_MHZ (F_NATURAL_MHZ),
        .TAU_MUTE_NS   (TAU_MUTE_NS)
    ) channel (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .count (8'(HOLD)),
        .code  (code),
        .vc    (vc),
        .pd    (pd),
        .mute  (mute),
        .ready (ready)
    );

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    // The same sequence as the transistor deck: 100 MHz clock rising at 5 ns,
    // reset released at 20 ns
    initial begin
        clk = 1'b0;
        #5.05;
        forever #5 clk = ~clk;
    end

    initial begin
        rst_n = 1'b0;
        en    = 1'b0;
        code  = 6'(CODE_FIRST);
        #20 rst_n = 1'b1;
        #(EN_RISE_NS - 20.0) en = 1'b1;
        #(CODE_STEP_NS - EN_RISE_NS) code = 6'(CODE_SECOND);
        #(EN_FALL_NS - CODE_STEP_NS) en = 1'b0;
    end

    // -------------------------------------------------------------------------
    // Table of Vc
    // -------------------------------------------------------------------------

    // Columns as ngspice's wrdata writes them, time in seconds
    initial begin
        table_file = $fopen("model.dat", "w");
        $fdisplay(table_file, "time vc pd mute ready");
        while ($realtime <= STOP_NS) begin
            $fdisplay(table_file, "%.4e %.9e %0d %0d %0d", $realtime * 1e-9, vc,
                      pd === 1'b1, mute === 1'b1, ready === 1'b1);
            #0.1;
        end
        $fclose(table_file);
        $finish;
    end

endmodule
