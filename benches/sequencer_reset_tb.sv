// =============================================================================
// sequencer_reset_tb.sv  Unknown outputs of the sequencer after reset
// =============================================================================

`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam int  COPIES   = 64;
    localparam int  SEED     = 1729;
    localparam int  CYCLES   = 200;
    localparam real LIMIT_NS = 100000.0;

    int samples  = 0;
    int unknown  = 0;
    int wakes    = 0;
    int finished = 0;

    // 0, 1, X or Z
    function automatic logic level(input int pick);
        case (pick % 4)
            0:       return 1'b0;
            1:       return 1'b1;
            2:       return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    // -------------------------------------------------------------------------
    // Copies
    // -------------------------------------------------------------------------

    // Every copy starts from its own unknown flops, so one run holds many
    // power-up states side by side.
    for (genvar copy = 0; copy < COPIES; copy++) begin : copies

        logic       clk;
        logic       rst_n;
        logic       en;
        logic [7:0] count;
        wire        pd;
        wire        mute;
        wire        ready;
        logic       armed = 1'b0;

        vicdac_seq dut (
            .clk   (clk),
            .rst_n (rst_n),
            .en    (en),
            .count (count),
            .pd    (pd),
            .mute  (mute),
            .ready (ready)
        );

        function automatic int unknown_bits();
            return ((^pd) === 1'bx) + ((^mute) === 1'bx) + ((^ready) === 1'bx);
        endfunction

        // Unknown outputs counted bit by bit
        task automatic tally();
            samples++;
            if (unknown_bits() != 0) begin
                unknown += unknown_bits();
                $display("UNKNOWN copy %0d at %0.3f ns: rst_n %b en %b pd %b mute %b ready %b",
                         copy, $realtime, rst_n, en, pd, mute, ready);
            end
        endtask

        always @(pd, mute, ready) begin
            #0.001;
            if (armed)
                tally();
        end

        always @(posedge ready) begin
            if (armed)
                wakes++;
        end

        initial begin : stimulus
            integer seed;
            int     steps;
            int     released;

            seed = SEED + copy;

            // Unknown and random inputs, rst_n never low. Every fourth copy
            // holds every input at X throughout.
            clk   = 1'bx;
            rst_n = 1'bx;
            en    = 1'bx;
            count = 8'bx;
            steps = 5 + $unsigned($random(seed)) % 20;
            for (int step = 0; step < steps; step++) begin
                if (copy % 4 != 0) begin
                    clk   = level($unsigned($random(seed)));
                    rst_n = level(1 + $unsigned($random(seed)) % 3);
                    en    = level($unsigned($random(seed)));
                    foreach (count[bit_index])
                        count[bit_index] = level($unsigned($random(seed)));
                end
                #(1 + $unsigned($random(seed)) % 7);
            end

            // Reset asserted while the other inputs stay unknown and random
            rst_n = 1'b0;
            #0.001;
            armed = 1'b1;
            steps = 3 + $unsigned($random(seed)) % 10;
            for (int step = 0; step < steps; step++) begin
                clk = level($unsigned($random(seed)));
                en  = level($unsigned($random(seed)));
                foreach (count[bit_index])
                    count[bit_index] = level($unsigned($random(seed)));
                #0.001;
                tally();
                #(1 + $unsigned($random(seed)) % 7);
            end

            // Clock running and inputs known for a few cycles, then rst_n
            // released at a random phase. en and count then move at random on
            // a 1 ns grid, so en pulses come in every length and phase. Half
            // the counts are below 8, so that many holds end within a pulse.
            en       = $random(seed);
            count    = $unsigned($random(seed)) % 8;
            released = 20 + $unsigned($random(seed)) % 30;
            for (int step = 0; step < released + CYCLES * 10; step++) begin
                clk = (step % 10) < 5;
                if (step == released)
                    rst_n = 1'b1;
                if ($unsigned($random(seed)) % 60 == 0)
                    en = ~en;
                if ($unsigned($random(seed)) % 200 == 0)
                    count = $unsigned($random(seed)) % 2 ? $random(seed) : $unsigned($random(seed)) % 8;
                #0.001;
                tally();
                #0.999;
            end

            finished++;
        end

    end

    // -------------------------------------------------------------------------
    // Summary
    // -------------------------------------------------------------------------

    initial begin
        wait (finished == COPIES);
        $display("sequencer_reset_tb: %0d copies, %0d samples, %0d wake-ups, %0d unknown outputs",
                 COPIES, samples, wakes, unknown);
        $finish;
    end

    initial begin
        #(LIMIT_NS);
        $display("sequencer_reset_tb: stopped at %0.0f ns with %0d of %0d copies done",
                 LIMIT_NS, finished, COPIES);
        $fatal(1);
    end

endmodule
