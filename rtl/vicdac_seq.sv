// =============================================================================
// vicdac_seq.sv  Wake-up sequencer for bias and mute
// =============================================================================

`timescale 1ns / 1ps

module vicdac_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [7:0] count,
    output logic       pd,
    output logic       mute,
    output logic       ready
);

    logic       clk_run;
    logic       gclk;
    logic       gate;
    logic       en_meta;
    logic       en_sync;
    logic       settled;
    logic [7:0] hold;

    // -------------------------------------------------------------------------
    // Clock gate
    // -------------------------------------------------------------------------

    // en opens the gate by itself, so the synchroniser sees it rise while every
    // other flop is stopped. Any state other than power-down keeps the clock
    // running until it is cleared, which also flushes a random power-up state.
    assign gate = en | en_meta | en_sync | settled;

    // The clock is also stopped ahead of the gate cell, because the inverters
    // inside sg13g2_lgcp_1 draw about 1.4 uA at 100 MHz (fast corner, 85 C).
    // en rising in the high phase gives a short pulse. en_meta may take en on
    // it, so pd can be released on the first full edge instead of the second,
    // and hold is reloaded by that edge. Closing cuts the last high phase
    // short, but only after the flops have switched.
    sg13g2_and2_1 clock_stop (
        .X (clk_run),
        .A (gate),
        .B (clk)
    );

    sg13g2_lgcp_1 clock_gate (
        .GCLK (gclk),
        .CLK  (clk_run),
        .GATE (gate)
    );

    // -------------------------------------------------------------------------
    // Enable synchroniser
    // -------------------------------------------------------------------------

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
        end
    end

    // -------------------------------------------------------------------------
    // Mute hold
    // -------------------------------------------------------------------------

    // hold is loaded with count while en_sync is low and counts down from the
    // pd release edge. It keeps counting after the release, because settled
    // holds itself and a stop condition would only add leaking gates. settled
    // clears on the edge that asserts pd, so that no later edge is needed.
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            settled <= 1'b0;
            hold    <= 8'd0;
        end else begin
            settled <= en_meta & en_sync & (settled | (hold[7:1] == 7'd0));
            hold    <= en_sync ? hold - 8'd1 : count;
        end
    end

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------

    // Mute and ready follow en low at once, ahead of the synchroniser, so the
    // outputs are shorted before pd collapses the bias. en_meta keeps them
    // there when en returns from a short low pulse that the synchroniser has
    // taken, because pd then follows on the next edge.
    assign pd    = ~en_sync;
    assign mute  = ~settled | ~en_meta | ~en;
    assign ready =  settled &  en_meta &  en;

endmodule
