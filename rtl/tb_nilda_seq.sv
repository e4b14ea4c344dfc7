// -----------------------------------------------------------------------------
// tb_nilda_seq.sv  Self-checking testbench for the wake sequencer
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_nilda_seq;

    localparam real PERIOD    = 25.0;
    localparam real TOLERANCE = 0.001;

    logic       clk          = 1'b0;
    logic       rst_n;
    logic       wake         = 1'b0;
    logic [3:0] pre_cycles   = 4'd8;
    logic [5:0] ready_cycles = 6'd40;
    logic       en;
    logic       pre;
    logic       ready;

    integer failures = 0;
    integer unknowns = 0;
    bit     checking = 1'b0;

    nilda_seq dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .wake         (wake),
        .pre_cycles   (pre_cycles),
        .ready_cycles (ready_cycles),
        .en           (en),
        .pre          (pre),
        .ready        (ready)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // checks
    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures = failures + 1;
            $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    function automatic bit near(input real value, input real target);
        return (value > target - TOLERANCE) && (value < target + TOLERANCE);
    endfunction

    // unknown outputs
    // Once reset has been asserted, every output must be 0 or 1 at every
    // clock edge and at every output change.
    always @(clk or en or pre or ready) begin
        if (checking && (^{en, pre, ready}) === 1'bx) begin
            unknowns = unknowns + 1;
            $display("UNKNOWN at %0.3f ns: en %b pre %b ready %b", $realtime, en, pre, ready);
        end
    end

    // edge records
    real    en_rise_time    = -1.0;
    real    en_fall_time    = -1.0;
    real    pre_rise_time   = -1.0;
    real    pre_fall_time   = -1.0;
    real    ready_rise_time = -1.0;
    integer en_rises        = 0;
    integer pre_rises       = 0;
    integer pre_whole       = 0;
    integer ready_rises     = 0;
    integer gated_edges     = 0;

    always @(posedge dut.gated_clock) gated_edges = gated_edges + 1;

    always @(posedge en) if (checking) begin
        en_rise_time = $realtime;
        en_rises     = en_rises + 1;
    end

    always @(posedge pre) if (checking) begin
        real now;
        now           = $realtime;
        pre_rise_time = now;
        pre_rises     = pre_rises + 1;
        #0.01;
        check(near(now, en_rise_time), "pre rises on the en edge");
    end

    // PRE width, unless reset cut it
    always @(negedge pre) if (checking && rst_n) begin
        real width;
        pre_fall_time = $realtime;
        width         = pre_fall_time - pre_rise_time;
        check(near(width, pre_cycles * PERIOD),
              $sformatf("pre width %0.3f ns, want %0.3f ns", width, pre_cycles * PERIOD));
        if (near(width, pre_cycles * PERIOD))
            pre_whole = pre_whole + 1;
    end

    always @(posedge ready) if (checking) begin
        real now;
        now             = $realtime;
        ready_rise_time = now;
        ready_rises     = ready_rises + 1;
        #0.01;
        check(near(now - en_rise_time, ready_cycles * PERIOD),
              $sformatf("ready at %0.3f ns after en, want %0.3f ns",
                        now - en_rise_time, ready_cycles * PERIOD));
    end

    // en, pre and ready fall together
    always @(negedge en) if (checking && rst_n) begin
        en_fall_time = $realtime;
        #0.01;
        check(pre === 1'b0 && ready === 1'b0, "pre and ready fall with en");
    end

    // pre and ready only while en, sampled mid-cycle
    always @(negedge clk) if (checking) begin
        check(!(pre && !en), "pre high while en low");
        check(!(ready && !en), "ready high while en low");
    end

    // stimulus helpers
    task automatic wait_clocks(input integer cycles);
        repeat (cycles) @(posedge clk);
    endtask

    task automatic idle(input real time_ns);
        wake = 1'b0;
        #(time_ns);
    endtask

    task automatic check_counts(input string name, input integer en_expected,
                                input integer pre_expected, input integer ready_expected,
                                input integer en_before, input integer pre_before,
                                input integer ready_before, input integer whole_before);
        check(en_rises - en_before == en_expected,
              $sformatf("%s: %0d en pulses, want %0d", name, en_rises - en_before, en_expected));
        check(pre_rises - pre_before == pre_expected,
              $sformatf("%s: %0d pre pulses, want %0d", name, pre_rises - pre_before, pre_expected));
        check(pre_whole - whole_before == pre_expected,
              $sformatf("%s: %0d whole pre pulses, want %0d", name, pre_whole - whole_before,
                        pre_expected));
        check(ready_rises - ready_before == ready_expected,
              $sformatf("%s: %0d ready rises, want %0d", name, ready_rises - ready_before,
                        ready_expected));
    endtask

    // one complete wake, with its latencies checked
    task automatic full_wake(input string name, input real high_ns);
        real    wake_rise;
        real    wake_fall;
        integer en_before;
        integer pre_before;
        integer ready_before;
        integer whole_before;
        en_before    = en_rises;
        pre_before   = pre_rises;
        ready_before = ready_rises;
        whole_before = pre_whole;

        wake      = 1'b1;
        wake_rise = $realtime;
        fork
            begin
                @(posedge en);
                check($realtime - wake_rise > 2.0 * PERIOD - TOLERANCE &&
                      $realtime - wake_rise < 3.0 * PERIOD + TOLERANCE,
                      $sformatf("%s: en %0.3f ns after wake, want 2 to 3 clocks", name,
                                $realtime - wake_rise));
            end
            #(high_ns);
        join
        check(en === 1'b1, $sformatf("%s: en high at the end of the wake", name));
        if (high_ns > (pre_cycles + 3) * PERIOD)
            check(pre === 1'b0, $sformatf("%s: pre low at the end of the wake", name));

        wake      = 1'b0;
        wake_fall = $realtime;
        @(negedge en);
        check($realtime - wake_fall > 2.0 * PERIOD - TOLERANCE &&
              $realtime - wake_fall < 3.0 * PERIOD + TOLERANCE,
              $sformatf("%s: en falls %0.3f ns after wake, want 2 to 3 clocks", name,
                        $realtime - wake_fall));
        #(4 * PERIOD);
        check_counts(name, 1, (pre_cycles != 0) ? 1 : 0,
                     (high_ns > (ready_cycles + 3) * PERIOD) ? 1 : 0,
                     en_before, pre_before, ready_before, whole_before);
    endtask

    // scenarios
    integer en_before;
    integer pre_before;
    integer ready_before;
    integer whole_before;
    integer gated_before;
    integer step;
    real    width;
    real    fall_time;

    initial begin
        // reset test: outputs known before any clock edge
        // Reset is asserted from X at time zero, so the asynchronous reset sees
        // an edge; a declaration initialiser would give none.
        rst_n = 1'b0;
        #0.5;
        checking = 1'b1;
        #0.5;
        check(en === 1'b0 && pre === 1'b0 && ready === 1'b0, "outputs low in reset");
        wake = 1'b1;
        wait_clocks(4);
        check(en === 1'b0 && pre === 1'b0 && ready === 1'b0, "wake ignored in reset");
        wake = 1'b0;
        #(7.3);
        rst_n = 1'b1;
        wait_clocks(4);
        check(en === 1'b0 && pre === 1'b0 && ready === 1'b0, "outputs low after reset");

        // normal wake
        #(3.7);
        full_wake("normal wake", 2000.0);
        check(near(pre_fall_time - pre_rise_time, 200.0), "pre 200 ns at 8 cycles");
        check(near(ready_rise_time - en_rise_time, 1000.0), "ready 1 us at 40 cycles");

        // pre and ready settings
        for (step = 0; step < 6; step = step + 1) begin
            idle(211.3);
            case (step)
                0: begin pre_cycles = 4'd1;  ready_cycles = 6'd5;  end
                1: begin pre_cycles = 4'd2;  ready_cycles = 6'd1;  end
                2: begin pre_cycles = 4'd15; ready_cycles = 6'd63; end
                3: begin pre_cycles = 4'd9;  ready_cycles = 6'd0;  end
                4: begin pre_cycles = 4'd0;  ready_cycles = 6'd12; end
                5: begin pre_cycles = 4'd8;  ready_cycles = 6'd40; end
            endcase
            idle(50.0);
            full_wake($sformatf("settings %0d/%0d", pre_cycles, ready_cycles), 1800.0);
        end

        // short wakes at many widths and phases
        // A pre pulse must be whole or absent. A wake longer than one clock
        // must give exactly one sequence.
        for (step = 0; step < 40; step = step + 1) begin
            idle(300.0 + 3.1 * step);
            en_before    = en_rises;
            pre_before   = pre_rises;
            ready_before = ready_rises;
            whole_before = pre_whole;
            width        = 1.0 + 6.3 * step;
            wake = 1'b1;
            #(width);
            wake = 1'b0;
            #((pre_cycles + 6) * PERIOD);
            if (width > PERIOD + 1.0)
                check_counts($sformatf("short wake %0.1f ns", width), 1, 1, 0,
                             en_before, pre_before, ready_before, whole_before);
            else
                check(pre_rises - pre_before == pre_whole - whole_before,
                      $sformatf("short wake %0.1f ns: pre whole or absent", width));
            check(en === 1'b0 && pre === 1'b0, "short wake ends");
            if (en_rises > en_before && width < (pre_cycles - 1) * PERIOD)
                check(near(en_fall_time, pre_fall_time),
                      $sformatf("short wake %0.1f ns: en falls with pre", width));
        end

        // wake dropped after pre, before ready
        idle(400.0);
        full_wake("wake dropped mid-sequence", 600.0);
        check(ready_rise_time < en_rise_time, "ready never rose on a dropped wake");

        // wake dropped and raised again within the pulse
        idle(400.0);
        en_before    = en_rises;
        pre_before   = pre_rises;
        ready_before = ready_rises;
        whole_before = pre_whole;
        wake = 1'b1;
        @(posedge pre);
        #(2.0 * PERIOD);
        wake = 1'b0;
        #(2.3 * PERIOD);
        wake = 1'b1;
        #(1500.0);
        check(en === 1'b1 && ready === 1'b1, "wake dip inside the pulse keeps the sequence");
        wake = 1'b0;
        #(6 * PERIOD);
        check_counts("wake dip inside the pulse", 1, 1, 1, en_before, pre_before,
                     ready_before, whole_before);

        // back-to-back wakes
        idle(400.0);
        en_before    = en_rises;
        pre_before   = pre_rises;
        ready_before = ready_rises;
        whole_before = pre_whole;
        wake = 1'b1;
        #(1400.0);
        wake = 1'b0;
        #(3.1 * PERIOD);
        wake = 1'b1;
        #(1400.0);
        wake = 1'b0;
        #(6 * PERIOD);
        check_counts("back-to-back wakes", 2, 2, 2, en_before, pre_before, ready_before,
                     whole_before);

        // clock gated when idle and when settled
        idle(200.0);
        gated_before = gated_edges;
        wait_clocks(40);
        check(gated_edges == gated_before,
              $sformatf("%0d gated clock edges while idle", gated_edges - gated_before));
        wake = 1'b1;
        wait_clocks(ready_cycles + 6);
        gated_before = gated_edges;
        wait_clocks(40);
        check(gated_edges == gated_before,
              $sformatf("%0d gated clock edges while settled awake", gated_edges - gated_before));
        wake = 1'b0;
        wait_clocks(6);

        // reset in the middle of the pulse
        idle(400.0);
        en_before    = en_rises;
        pre_before   = pre_rises;
        ready_before = ready_rises;
        whole_before = pre_whole;
        wake = 1'b1;
        @(posedge pre);
        #(100.0 + 3.3);
        rst_n = 1'b0;
        #(0.5);
        check(en === 1'b0 && pre === 1'b0 && ready === 1'b0, "reset clears at once");
        #(40.0);
        check(en === 1'b0 && pre === 1'b0 && ready === 1'b0, "outputs held low in reset");
        rst_n = 1'b1;
        #(1500.0);
        check(en === 1'b1 && ready === 1'b1 && pre === 1'b0, "new sequence after reset");
        wake = 1'b0;
        #(6 * PERIOD);
        check(en_rises - en_before == 2 && pre_rises - pre_before == 2,
              "reset in the pulse: one cut sequence, then one new");
        check(pre_whole - whole_before == 1 && ready_rises - ready_before == 1,
              "reset in the pulse: the new sequence whole");

        // end
        #(100.0);
        $display("failures = %0d", failures);
        $display("unknowns = %0d", unknowns);
        $finish_and_return((failures != 0 || unknowns != 0) ? 1 : 0);
    end

    // watchdog
    initial begin
        #(200000.0);
        $display("FAIL at %0.3f ns: watchdog", $realtime);
        $display("failures = %0d", failures + 1);
        $display("unknowns = %0d", unknowns);
        $finish_and_return(1);
    end

endmodule
