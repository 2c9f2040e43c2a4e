// =============================================================================
// sequencer_tb.sv  Self-checking sequencer bench around the channel model
// =============================================================================

`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD    = 10.0;
    localparam real VT_27C    = 1.380649e-23 * 300.15 / 1.602176634e-19;
    localparam real VC_ZERO   = 2e-3;
    localparam real VC_NEAR   = 7.6e-3;
    localparam real PARKED_NS = 200.0;
    localparam real SETTLE_NS = 600.0;
    localparam real LIMIT_NS  = 200000.0;

    logic       clk;
    logic       rst_n;
    logic       en;
    logic [7:0] count;
    logic [5:0] code;
    real        vc;
    logic       pd;
    logic       mute;
    logic       ready;

    int checks   = 0;
    int failures = 0;

    vicdac_model dut (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .count (count),
        .code  (code),
        .vc    (vc),
        .pd    (pd),
        .mute  (mute),
        .ready (ready)
    );

    initial clk = 1'b0;
    always #(PERIOD / 2.0) clk = ~clk;

    // -------------------------------------------------------------------------
    // Checks and states
    // -------------------------------------------------------------------------

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %0.3f ns: %s (en %b rst_n %b pd %b mute %b ready %b vc %0.2f mV)",
                     $realtime, what, en, rst_n, pd, mute, ready, vc * 1e3);
        end
    endtask

    function automatic bit powered_down();
        return pd === 1'b1 && mute === 1'b1 && ready === 1'b0;
    endfunction

    function automatic bit holding();
        return pd === 1'b0 && mute === 1'b1 && ready === 1'b0;
    endfunction

    function automatic bit awake();
        return pd === 1'b0 && mute === 1'b0 && ready === 1'b1;
    endfunction

    function automatic real vc_ideal(input logic [5:0] value);
        return (2.0 * value - 63.0) * 9.0 * $ln(8.0) / 400.0 * VT_27C;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // -------------------------------------------------------------------------
    // Timing helpers
    // -------------------------------------------------------------------------

    // Inputs move in the middle of the low phase, clear of the rising edges,
    // except where a case places a pulse on purpose.
    task automatic low_phase();
        @(negedge clk);
        #(PERIOD / 4.0);
    endtask

    task automatic edges(input int number);
        repeat (number) @(posedge clk);
        #1;
    endtask

    task automatic dwell(input real length_ns);
        #(length_ns);
    endtask

    // -------------------------------------------------------------------------
    // Invariants
    // -------------------------------------------------------------------------

    task automatic invariants(input string where);
        check((^{pd, mute, ready}) !== 1'bx, {where, ": outputs known"});
        check(ready === ~mute, {where, ": ready is the inverse of mute"});
        check(!(pd === 1'b1) || mute === 1'b1, {where, ": mute asserted while pd is"});
        check(rst_n !== 1'b0 || powered_down(), {where, ": reset asserts pd and mute and drops ready"});
        check(en !== 1'b0 || (mute === 1'b1 && ready === 1'b0), {where, ": en low asserts mute and drops ready"});
    endtask

    always @(pd, mute, ready) begin
        #0.001;
        if ($realtime > 1.0)
            invariants("output change");
    end

    always @(en, rst_n) begin
        #0.001;
        if ($realtime > 1.0)
            invariants("input change");
    end

    always @(negedge clk) begin
        if ($realtime > 1.0)
            invariants("mid-cycle");
    end

    // -------------------------------------------------------------------------
    // Outputs move only on rising edges or with en and rst_n
    // -------------------------------------------------------------------------

    realtime last_rise = -1.0;
    realtime last_en   = -1.0;
    realtime last_rst  = -1.0;

    always @(posedge clk) last_rise = $realtime;
    always @(en)          last_en   = $realtime;
    always @(rst_n)       last_rst  = $realtime;

    always @(pd) begin : pd_timing
        realtime moved;
        moved = $realtime;
        #0.001;
        if (moved > 0.0)
            check(moved == last_rise || moved == last_rst, "pd moves only on a rising edge or with rst_n");
    end

    always @(mute, ready) begin : mute_timing
        realtime moved;
        moved = $realtime;
        #0.001;
        if (moved > 0.0)
            check(moved == last_rise || moved == last_en || moved == last_rst,
                  "mute and ready move only on a rising edge or with en and rst_n");
    end

    // -------------------------------------------------------------------------
    // Clock gating
    // -------------------------------------------------------------------------

    // Power-down here means pd asserted with en low at the last two rising
    // edges, so the synchroniser holds nothing. The edge that asserts pd is
    // the last one that may reach the flops until en rises again. A rise of en
    // between the edges also counts, because the partial pulse of the gated
    // clock described under the wake cases can take en there.
    logic [1:0] en_history = 2'b11;
    logic [1:0] en_rose    = 2'b11;
    logic       quiet      = 1'b0;
    int         stray      = 0;

    always @(posedge en) en_rose[0] = 1'b1;

    always @(posedge clk) begin
        en_history <= {en_history[0], en};
        en_rose     = {en_rose[0], 1'b0};
    end

    always @(posedge dut.sequencer.gclk) begin
        if (quiet && en === 1'b0)
            stray++;
    end

    always @(negedge clk) begin
        if (quiet)
            check(stray == 0, "no clock edge reaches a flop in power-down");
        stray = 0;
        quiet = en_history == 2'b00 && en_rose == 2'b00 && pd === 1'b1;
    end

    // -------------------------------------------------------------------------
    // Vc in coarse terms
    // -------------------------------------------------------------------------

    // Vc is judged coarsely, about zero once parked for a while and near its
    // code once settled, because the model bench owns its timing.
    logic    parked;
    realtime parked_since = 0.0;
    realtime ready_rise   = 0.0;
    realtime ready_fall   = 0.0;
    realtime code_change  = 0.0;

    assign parked = mute === 1'b1 || pd === 1'b1;

    always @(posedge parked) parked_since = $realtime;
    always @(posedge ready)  ready_rise   = $realtime;
    always @(negedge ready)  ready_fall   = $realtime;
    always @(code)           code_change  = $realtime;

    initial begin
        forever begin
            #100;
            if (parked && $realtime - parked_since >= PARKED_NS)
                check(magnitude(vc) < VC_ZERO, "Vc about zero while parked");
        end
    end

    always @(posedge ready) begin : vc_settled
        realtime rise;
        rise = $realtime;
        #(SETTLE_NS);
        if (ready === 1'b1 && ready_rise == rise && ready_fall < rise && code_change < rise)
            check(magnitude(vc - vc_ideal(code)) < VC_NEAR,
                  $sformatf("Vc near %0.1f mV for code %0d after ready", vc_ideal(code) * 1e3, code));
    end

    // -------------------------------------------------------------------------
    // Wake and sleep
    // -------------------------------------------------------------------------

    // Count 0 holds mute for one cycle, the same as count 1. The hold starts on
    // the edge that releases pd and loads the counter, and mute is released on
    // a later edge that finds the counter at zero. A release on the pd edge
    // itself would lift pd and mute together, against the order of the wake-up.
    function automatic int hold_cycles(input logic [7:0] value);
        return value == 8'd0 ? 1 : value;
    endfunction

    // From the edge that released pd
    task automatic expect_hold(input int hold, input string label);
        for (int cycle = 2; cycle <= hold; cycle++) begin
            edges(1);
            check(holding(), $sformatf("%s: mute held in cycle %0d of %0d", label, cycle, hold));
        end
        edges(1);
        check(awake(), $sformatf("%s: mute released and ready raised after %0d cycles", label, hold));
    endtask

    // From en high, or rst_n released with en high, in the last low phase
    task automatic expect_wake(input int hold, input string label);
        edges(1);
        check(powered_down(), {label, ": pd held after the first synchroniser edge"});
        edges(1);
        check(holding(), {label, ": pd released on the second edge"});
        expect_hold(hold, label);
    endtask

    // en rising in the high phase opens the gate in the middle of the pulse.
    // That partial pulse is an edge of the gated clock, on which the first
    // flop may take en, so pd is released on the first or the second full
    // edge, and the hold counts from there.
    task automatic expect_wake_high_phase(input int hold, input string label);
        edges(1);
        if (pd === 1'b1) begin
            check(powered_down(), {label, ": pd held after the first full edge"});
            edges(1);
        end
        check(holding(), {label, ": pd released on the first or the second full edge"});
        expect_hold(hold, label);
    endtask

    task automatic wake(input logic [7:0] value, input string label);
        low_phase();
        count = value;
        en    = 1'b1;
        #0.01;
        check(powered_down(), {label, ": en rising moves no output at once"});
        expect_wake(hold_cycles(value), label);
    endtask

    task automatic sleep(input string label);
        low_phase();
        en = 1'b0;
        #0.01;
        check(pd === 1'b0 && mute === 1'b1 && ready === 1'b0,
              {label, ": mute asserted and ready dropped with en, pd still released"});
        edges(1);
        check(pd === 1'b0 && mute === 1'b1, {label, ": pd still released after the first edge"});
        edges(1);
        check(powered_down(), {label, ": pd asserted on the second edge"});
    endtask

    task automatic stays(input int cycles, input string label);
        for (int cycle = 1; cycle <= cycles; cycle++) begin
            edges(1);
            check(powered_down(), $sformatf("%s: still powered down after edge %0d", label, cycle));
        end
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    initial begin
        rst_n = 1'b0;
        en    = 1'b0;
        count = 8'd30;
        code  = 6'd63;
        #1;
        check(powered_down(), "reset from time zero: powered down");

        // Reset released with en low
        edges(3);
        low_phase();
        rst_n = 1'b1;
        stays(5, "reset released with en low");
        dwell(300);

        // Count 30
        wake(8'd30, "count 30");
        dwell(800);
        sleep("count 30");
        dwell(400);

        // Count 0 and 1
        wake(8'd0, "count 0");
        dwell(800);
        sleep("count 0");
        dwell(400);

        wake(8'd1, "count 1");
        dwell(800);
        sleep("count 1");
        dwell(400);

        // Count 255, with the count pins moved during the hold. The counter is
        // loaded on the pd release edge, so the later value must not matter.
        code = 6'd10;
        low_phase();
        count = 8'd255;
        en    = 1'b1;
        fork
            expect_wake(255, "count 255");
            begin
                repeat (40) @(negedge clk);
                count = 8'd3;
            end
        join
        dwell(800);
        sleep("count 255");
        dwell(400);
        code = 6'd63;

        // en falling in the middle of the hold
        count = 8'd30;
        low_phase();
        en = 1'b1;
        edges(2);
        check(holding(), "en falls in the hold: pd released");
        edges(14);
        check(holding(), "en falls in the hold: still holding in cycle 15");
        sleep("en falls in the hold");
        stays(40, "en fell in the hold");
        wake(8'd30, "wake after en fell in the hold");
        dwell(800);

        // Short en low pulse in the low phase, while awake. No rising edge sees
        // it, so mute and ready follow en for the pulse alone, pd never moves
        // and no new hold starts.
        @(negedge clk);
        #1;
        en = 1'b0;
        #0.01;
        check(pd === 1'b0 && mute === 1'b1 && ready === 1'b0, "missed low pulse: mute asserted with en");
        #3;
        en = 1'b1;
        #0.01;
        check(awake(), "missed low pulse: mute released with en");
        for (int cycle = 1; cycle <= 40; cycle++) begin
            edges(1);
            check(awake(), $sformatf("missed low pulse: awake after edge %0d", cycle));
        end
        dwell(800);

        // Short en low pulse in the high phase, while awake: missed as above
        @(posedge clk);
        #1;
        en = 1'b0;
        #3;
        en = 1'b1;
        #0.01;
        check(awake(), "low pulse in the high phase: mute released with en");
        for (int cycle = 1; cycle <= 40; cycle++) begin
            edges(1);
            check(awake(), $sformatf("low pulse in the high phase: awake after edge %0d", cycle));
        end
        dwell(800);

        // Short en low pulse across a rising edge, while awake. The edge takes
        // en low, so pd is asserted on the second edge and released on the
        // third, which loads the counter. Mute stays asserted and ready low from
        // the start of the pulse to count cycles after that release, because
        // pd collapses the bias in between.
        @(posedge clk);
        #(PERIOD - 2.0);
        en = 1'b0;
        #4;
        en = 1'b1;
        #0.01;
        check(holding(), "caught low pulse: mute held after en returns");
        expect_wake(30, "caught low pulse");
        dwell(800);
        sleep("after the caught low pulse");
        dwell(400);

        // Short en high pulse in the low phase, powered down: no rising edge
        // sees it, so nothing moves and the clock stays stopped.
        count = 8'd1;
        @(negedge clk);
        #1;
        en = 1'b1;
        #3;
        en = 1'b0;
        stays(40, "missed high pulse in the low phase");

        // Short en high pulse in the high phase, powered down. No full edge
        // sees it, but the partial pulse described above may, so it is either
        // missed or taken like the pulse across an edge below: pd released for
        // exactly one cycle from the first or the second full edge, with mute
        // asserted and ready low throughout.
        @(posedge clk);
        #1;
        en = 1'b1;
        #3;
        en = 1'b0;
        begin : high_phase_pulse
            int released;
            released = 0;
            for (int cycle = 1; cycle <= 40; cycle++) begin
                edges(1);
                if (pd === 1'b0 && released == 0 && cycle <= 2) begin
                    released = cycle;
                    check(holding(), "high pulse in the high phase: pd released, mute held");
                end else if (released != 0 && cycle == released + 1) begin
                    check(powered_down(), "high pulse in the high phase: pd asserted after one cycle");
                end else begin
                    check(powered_down(), $sformatf("high pulse in the high phase: powered down after edge %0d", cycle));
                end
            end
        end

        // Short en high pulse across a rising edge, powered down. The edge
        // takes en high, so pd is released on the second edge and asserted
        // again on the third, which has seen en low. Mute stays asserted and
        // ready low throughout, even with count 1, because en is low by then.
        @(posedge clk);
        #(PERIOD - 2.0);
        en = 1'b1;
        #4;
        en = 1'b0;
        #0.01;
        check(powered_down(), "caught high pulse: powered down after the pulse");
        edges(1);
        check(holding(), "caught high pulse: pd released on the second edge");
        edges(1);
        check(powered_down(), "caught high pulse: pd asserted on the third edge");
        stays(40, "after the caught high pulse");
        count = 8'd30;

        // Wake with en rising in the high phase
        @(posedge clk);
        #1;
        en = 1'b1;
        #0.01;
        check(powered_down(), "en rising in the high phase moves no output at once");
        expect_wake_high_phase(30, "en rising in the high phase");
        dwell(800);
        sleep("after en rising in the high phase");
        dwell(400);

        // Reset while awake, released with en high
        wake(8'd30, "before reset");
        dwell(800);
        low_phase();
        rst_n = 1'b0;
        #0.01;
        check(powered_down(), "reset while awake: powered down at once");
        stays(5, "reset held with en high");
        low_phase();
        rst_n = 1'b1;
        #0.01;
        check(powered_down(), "reset released with en high: still powered down");
        expect_wake(30, "wake after reset");
        dwell(800);

        // en toggled while rst_n is low, then released with en low
        low_phase();
        rst_n = 1'b0;
        #0.01;
        check(powered_down(), "reset while awake again: powered down at once");
        low_phase();
        en = 1'b0;
        stays(3, "en low in reset");
        low_phase();
        en = 1'b1;
        stays(3, "en high in reset");
        @(posedge clk);
        #(PERIOD - 2.0);
        en = 1'b0;
        #4;
        en = 1'b1;
        stays(3, "en pulsed low in reset");
        @(posedge clk);
        #1;
        en = 1'b0;
        #3;
        en = 1'b1;
        #5;
        en = 1'b0;
        stays(3, "en pulsed twice in reset");
        low_phase();
        rst_n = 1'b1;
        stays(40, "reset released with en low after toggling");

        wake(8'd30, "wake after the reset with toggling");
        dwell(800);
        sleep("end");
        dwell(400);

        $display("sequencer_tb: %0d checks, %0d failed", checks, failures);
        $finish;
    end

    initial begin
        #(LIMIT_NS);
        $display("sequencer_tb: stopped at %0.0f ns before the cases ended", LIMIT_NS);
        $fatal(1);
    end

endmodule
