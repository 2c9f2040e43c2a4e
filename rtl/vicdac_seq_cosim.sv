// =============================================================================
// vicdac_seq_cosim.sv  Sequencer wrapper for ngspice d_cosim
// =============================================================================

`timescale 1ns / 1ps

// The d_cosim port lists map onto these vectors most significant bit first.
// One vector a direction keeps the bit order fixed, because the co-simulation
// bridges can reorder separate ports.
module vicdac_seq_cosim (
    input  wire [10:0] in,
    output wire [2:0]  out
);

    vicdac_seq sequencer (
        .clk   (in[0]),
        .rst_n (in[1]),
        .en    (in[2]),
        .count (in[10:3]),
        .pd    (out[0]),
        .mute  (out[1]),
        .ready (out[2])
    );

endmodule
