// Self-checking testbench of seiga_ctrl driving the real-number model of the macro.
`timescale 1ns / 1ps

module seiga_ctrl_tb;

    localparam realtime PERIOD = 31.25;      // 32 MHz
    localparam int SLOT = 64;
    localparam int START_CYCLES = 4;         // test_en rise to test_busy
    localparam int RETURN_CYCLES = 4;        // test_en fall to receive outputs
    localparam int RELEASE_CYCLES = 2;       // reset and power-down synchroniser
    localparam real STEP_WINDOW_DB = 1.2;
    localparam real SHARE_WINDOW = 0.10;
    localparam int TRACE = 8192;
    localparam int MAX_CYCLES = 6000;

    int drop_slots [0:1] = '{1, 3};
    int drop_cycles [0:1] = '{30, 5};                          // into the slot
    int pulse_widths [0:7] = '{6, 12, 20, 27, 36, 44, 51, 58};  // ns
    int pulse_phases [0:3] = '{2, 9, 15, 23};                  // ns after a rising edge

    logic       clk = 1'b0;
    logic       rst_n;
    logic       pd;
    logic       test_en;
    logic [3:0] gain;
    logic [3:0] en, sel;
    logic       test_busy, test_done;
    logic       macro_pd;
    real        vin = 1.0e-3;
    real        iout, gm, vnoise, iatest;
    real        full_iout, full_gm, full_vnoise, full_iatest;

    int    checks = 0;
    int    failures = 0;
    string step = "power-up";

    seiga_ctrl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .pd        (pd),
        .test_en   (test_en),
        .gain      (gain),
        .en        (en),
        .sel       (sel),
        .test_busy (test_busy),
        .test_done (test_done),
        .macro_pd  (macro_pd)
    );

    seiga_lnta_model model (
        .en     (en),
        .sel    (sel),
        .pd     (macro_pd),
        .vin    (vin),
        .iout   (iout),
        .gm     (gm),
        .vnoise (vnoise),
        .iatest (iatest)
    );

    // Every branch enabled and branch 3 selected, so that only pd can take its outputs to zero
    seiga_lnta_model full_model (
        .en     (4'b1111),
        .sel    (4'b1000),
        .pd     (macro_pd),
        .vin    (vin),
        .iout   (full_iout),
        .gm     (full_gm),
        .vnoise (full_vnoise),
        .iatest (full_iatest)
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic void check(input bit ok, input string name, input string detail);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s", name, detail);
        end
    endfunction

    function automatic logic [3:0] receive_enables(input int code);
        case (code > 8 ? 8 : code)
            0:       return 4'b0000;
            1:       return 4'b0010;
            2:       return 4'b0100;
            3:       return 4'b0110;
            4:       return 4'b1000;
            5:       return 4'b1010;
            6:       return 4'b1100;
            7:       return 4'b1110;
            default: return 4'b1111;
        endcase
    endfunction

    // TRACE
    // One sample a cycle at the falling edge. The first two rules below hold in every cycle out
    // of reset and power-down, whatever the pins do, and only reset and pd may switch en and sel
    // off together. The power-down rules hold in every cycle.
    int         cycle = 0;
    logic [3:0] trace_en [0:TRACE-1];
    logic [3:0] trace_sel [0:TRACE-1];
    logic       trace_busy [0:TRACE-1];
    logic       trace_done [0:TRACE-1];
    logic       trace_reset [0:TRACE-1];
    logic       trace_asleep [0:TRACE-1];
    real        trace_atest [0:TRACE-1];

    always @(negedge clk) begin
        trace_en[cycle]    = en;
        trace_sel[cycle]   = sel;
        trace_busy[cycle]  = test_busy;
        trace_done[cycle]  = test_done;
        trace_reset[cycle] = rst_n !== 1'b1;
        trace_asleep[cycle] = macro_pd !== 1'b0;
        trace_atest[cycle] = iatest;

        if (cycle > 0) begin
            check(macro_pd === 1'b1 || (macro_pd === 1'b0 && pd !== 1'b1),
                  $sformatf("%s: macro_pd with pd", step),
                  $sformatf("macro_pd %b with pd %b at cycle %0d", macro_pd, pd, cycle));
            if (trace_asleep[cycle] || trace_asleep[cycle - 1])
                check(en === 4'b0000 && sel === 4'b0000,
                      $sformatf("%s: off until a cycle after macro_pd", step),
                      $sformatf("en %b, sel %b with macro_pd %b, %b before, at cycle %0d",
                                en, sel, macro_pd, trace_asleep[cycle - 1], cycle));
            if (trace_asleep[cycle])
                check(gm == 0.0 && vnoise == 0.0 && iatest == 0.0 && full_gm == 0.0
                      && full_vnoise == 0.0 && full_iatest == 0.0 && full_iout == 0.0,
                      $sformatf("%s: model off in power-down", step),
                      $sformatf("gm %g, %g S, vnoise %g, %g, iatest %g, %g A at cycle %0d",
                                gm, full_gm, vnoise, full_vnoise, iatest, full_iatest, cycle));
        end

        if (!trace_reset[cycle] && !trace_asleep[cycle] && cycle > 0 && !trace_reset[cycle - 1]) begin
            check(sel == 4'b0000 || (sel == en && $onehot(sel)),
                  $sformatf("%s: sel within en", step),
                  $sformatf("sel %b with en %b at cycle %0d", sel, en, cycle));
            if (en !== trace_en[cycle - 1])
                check(trace_sel[cycle - 1] == 4'b0000 && sel == 4'b0000,
                      $sformatf("%s: break before make", step),
                      $sformatf("en %b to %b with sel %b before and %b after at cycle %0d",
                                trace_en[cycle - 1], en, trace_sel[cycle - 1], sel, cycle));
        end

        cycle++;
        if (cycle == MAX_CYCLES) $fatal(1, "no end after %0d cycles", MAX_CYCLES);
    end

    // CHECK HELPERS
    // Slots of a sequence whose test_en rose before trace cycle from. Returns the cycle after
    // branch 3.
    function automatic int check_sequence(input string label, input int from, input int latency);
        int  index, start, length, wrong;
        real current [0:3];
        real total, share, error;

        index = from;
        while (index < cycle && trace_busy[index] !== 1'b1) index++;
        check(index - from <= latency, $sformatf("%s: start", label),
              $sformatf("test_busy %0d cycles after test_en, at most %0d", index - from, latency));

        for (int slot = 0; slot < 4; slot++) begin
            start = index;
            while (index < cycle && trace_busy[index] === 1'b1 && trace_en[index] === trace_en[start])
                index++;
            length = index - start;

            check(trace_en[start] == 4'b0001 << slot, $sformatf("%s: order", label),
                  $sformatf("slot %0d enables %b", slot, trace_en[start]));
            check(length == SLOT, $sformatf("%s: slot length", label),
                  $sformatf("slot %0d lasts %0d cycles, not %0d", slot, length, SLOT));
            check(trace_sel[start] == 4'b0000, $sformatf("%s: en ahead of sel", label),
                  $sformatf("slot %0d selects %b in its first cycle", slot, trace_sel[start]));
            check(trace_sel[index - 1] == 4'b0000, $sformatf("%s: sel dropped before en", label),
                  $sformatf("slot %0d selects %b in its last cycle", slot, trace_sel[index - 1]));

            wrong = 0;
            for (int k = start + 1; k < index - 1; k++)
                if (trace_sel[k] !== trace_en[start] || trace_done[k] !== 1'b0) wrong++;
            check(wrong == 0, $sformatf("%s: selected through the slot", label),
                  $sformatf("slot %0d has %0d cycles without its select or with test_done", slot, wrong));

            // Averaged over cycles 32 to 62, as the testmode bench does
            current[slot] = 0.0;
            for (int k = start + 32; k <= start + 62; k++) current[slot] += trace_atest[k] / 31.0;
        end

        total = current[0] + current[1] + current[2] + current[3];
        for (int slot = 0; slot < 4; slot++) begin
            share = (slot < 2 ? 1.0 : slot == 2 ? 2.0 : 4.0) * total / 8.0;
            error = share > 0.0 ? current[slot] / share - 1.0 : 1.0;
            check(error >= -SHARE_WINDOW && error <= SHARE_WINDOW, $sformatf("%s: atest share", label),
                  $sformatf("branch %0d carries %.4g A, %.2f %% off its share", slot, current[slot], 100.0 * error));
        end

        check(trace_en[index] == 4'b0000 && trace_sel[index] == 4'b0000 && trace_busy[index] === 1'b0
              && trace_done[index] === 1'b1, $sformatf("%s: done after branch 3", label),
              $sformatf("en %b, sel %b, test_busy %b, test_done %b at cycle %0d", trace_en[index],
                        trace_sel[index], trace_busy[index], trace_done[index], index));
        return index;
    endfunction

    function automatic int count_done(input int from);
        count_done = 0;
        for (int k = from; k < cycle; k++) if (trace_done[k] !== 1'b0) count_done++;
    endfunction

    function automatic int count_busy(input int from);
        count_busy = 0;
        for (int k = from; k < cycle; k++) if (trace_busy[k] !== 1'b0) count_busy++;
    endfunction

    // Called as test_en falls. The receive outputs must show by the RETURN_CYCLES-th rising edge
    // and hold.
    task automatic check_return(input string label, input logic [3:0] expected, input int held);
        int wrong = 0;
        string first = "";

        repeat (RETURN_CYCLES) @(posedge clk);
        repeat (held) begin
            @(negedge clk);
            if (en !== expected || sel !== 4'b0000 || test_busy !== 1'b0 || test_done !== 1'b0) begin
                if (wrong == 0)
                    first = $sformatf("en %b, sel %b, test_busy %b, test_done %b at cycle %0d",
                                      en, sel, test_busy, test_done, cycle);
                wrong++;
            end
        end
        check(wrong == 0, $sformatf("%s: back in receive", label),
              $sformatf("%0d of %0d cycles wrong, first with %s, expected en %b", wrong, held, first, expected));
    endtask

    task automatic check_off(input string label);
        check(en == 4'b0000 && sel == 4'b0000 && test_busy === 1'b0 && test_done === 1'b0, label,
              $sformatf("en %b, sel %b, test_busy %b, test_done %b", en, sel, test_busy, test_done));
    endtask

    // Called just after pd rises. Every output must be off at once, with macro_pd high, and stay
    // so for the given cycles.
    task automatic check_asleep(input string label, input int cycles);
        int wrong = 0;

        #1 check(en === 4'b0000 && sel === 4'b0000 && test_busy === 1'b0 && test_done === 1'b0
                 && macro_pd === 1'b1, $sformatf("%s: off at once", label),
                 $sformatf("en %b, sel %b, test_busy %b, test_done %b, macro_pd %b", en, sel,
                           test_busy, test_done, macro_pd));
        repeat (cycles) begin
            @(negedge clk);
            if (en !== 4'b0000 || sel !== 4'b0000 || test_busy !== 1'b0 || test_done !== 1'b0
                || macro_pd !== 1'b1) wrong++;
        end
        check(wrong == 0, $sformatf("%s: off in power-down", label),
              $sformatf("%0d of %0d cycles with an output on", wrong, cycles));
    endtask

    // Called as pd or rst_n is released, 2 ns or more after a rising edge. macro_pd, if still high
    // (asleep), must fall at the RELEASE_CYCLES-th rising edge, en must stay off for that cycle, and
    // the receive outputs must show from the next edge and hold.
    task automatic check_wake(input string label, input logic [3:0] expected, input int held,
                              input logic asleep);
        int early = 0;
        int late = 0;
        int wrong = 0;

        for (int edge_count = 1; edge_count <= RELEASE_CYCLES + held; edge_count++) begin
            @(posedge clk) @(negedge clk);
            if (edge_count < RELEASE_CYCLES) begin
                if (macro_pd !== asleep || en !== 4'b0000) early++;
            end else if (edge_count == RELEASE_CYCLES) begin
                if (macro_pd !== 1'b0 || en !== 4'b0000 || !(full_gm > 0.0)) late++;
            end else if (en !== expected || sel !== 4'b0000 || test_busy !== 1'b0
                         || test_done !== 1'b0 || macro_pd !== 1'b0 || !(full_gm > 0.0)) begin
                wrong++;
            end
        end
        check(early == 0, $sformatf("%s: macro_pd held by the synchroniser", label),
              $sformatf("%0d of %0d cycles before release with macro_pd not %b or en on", early, asleep,
                        RELEASE_CYCLES - 1));
        check(late == 0, $sformatf("%s: macro_pd falls a cycle ahead of en", label),
              "macro_pd high, en on or the model off at the release edge");
        check(wrong == 0, $sformatf("%s: receive after wake", label),
              $sformatf("%0d of %0d cycles wrong, expected en %b", wrong, held, expected));
    endtask

    task automatic start_sequence(input logic [3:0] code, output int from);
        @(negedge clk) gain = code;
        repeat (4) @(negedge clk);
        @(posedge clk) #9 test_en = 1'b1;
        from = cycle;
        while (test_busy !== 1'b1 && cycle < from + START_CYCLES + 2) @(negedge clk);
    endtask

    // STIMULUS
    // Synchronous inputs change at the falling edge, half a period from either rising edge.
    // test_en and rst_n change at fixed offsets from the rising edge, at least 2 ns from any edge.
    initial begin
        int  from, index, slot, wrong;
        int  width, phase;
        int  seen [0:2];
        real gm8, error;
        logic [3:0] expected, previous;

        #1 rst_n = 1'b0;
        pd = 1'b0;
        test_en = 1'b0;
        gain = 4'd0;
        repeat (4) @(negedge clk);
        check(macro_pd === 1'b0 && en === 4'b0000, "reset: bias on, branches off",
              $sformatf("macro_pd %b, en %b", macro_pd, en));
        @(posedge clk) #9 rst_n = 1'b1;
        repeat (RELEASE_CYCLES + 2) @(negedge clk);
        step = "after reset release";
        check_off(step);

        // RECEIVE CODES
        step = "receive codes";
        @(negedge clk) gain = 4'd8;
        @(negedge clk) gm8 = gm;
        check(gm8 > 0.0, "receive code 8: model gm", $sformatf("gm %g S", gm8));

        for (int code = 0; code < 16; code++) begin
            previous = en;
            expected = receive_enables(code);
            @(negedge clk) gain = code;
            #1 check(en === previous, $sformatf("receive code %0d: registered", code),
                     $sformatf("en %b before the clock, was %b", en, previous));
            @(negedge clk);
            check(en === expected && sel === 4'b0000 && test_busy === 1'b0 && test_done === 1'b0,
                  $sformatf("receive code %0d: outputs", code),
                  $sformatf("en %b, sel %b, test_busy %b, test_done %b, expected en %b",
                            en, sel, test_busy, test_done, expected));
            if (code == 0) begin
                check(gm == 0.0, "receive code 0: model gm", $sformatf("gm %g S", gm));
            end else begin
                error = 20.0 * $log10(gm / gm8) - 20.0 * $log10((code > 8 ? 8 : code) / 8.0);
                check(error >= -STEP_WINDOW_DB && error <= STEP_WINDOW_DB,
                      $sformatf("receive code %0d: gain step", code),
                      $sformatf("model gm %g S, %.3f dB off the ideal step", gm, error));
            end
        end

        // NORMAL SEQUENCE
        // The gain code changes in the sequence and must show only after it
        step = "sequence";
        start_sequence(4'd5, from);
        repeat (100) @(negedge clk);
        gain = 4'd3;
        repeat (4 * SLOT - 100 + 40) @(negedge clk);
        index = check_sequence(step, from, START_CYCLES);
        wrong = 0;
        for (int k = index; k < cycle; k++)
            if (trace_done[k] !== 1'b1 || trace_busy[k] !== 1'b0 || trace_en[k] != 4'b0000 || trace_sel[k] != 4'b0000)
                wrong++;
        check(wrong == 0 && cycle - index >= 30, "sequence: done held",
              $sformatf("%0d of %0d cycles after branch 3 not done with every branch off", wrong, cycle - index));
        @(posedge clk) #21 test_en = 1'b0;
        check_return(step, receive_enables(3), 16);

        // TEST PIN DROPPED IN A SLOT
        for (int drop = 0; drop < 2; drop++) begin
            slot = drop_slots[drop];
            step = $sformatf("test_en dropped in slot %0d", slot);
            start_sequence(4'd6, from);
            repeat (slot * SLOT + drop_cycles[drop]) @(negedge clk);
            check(en == 4'b0001 << slot && sel == en, $sformatf("%s: selected before the drop", step),
                  $sformatf("en %b, sel %b", en, sel));
            @(posedge clk) #13 test_en = 1'b0;
            check_return(step, receive_enables(6), 16);
            check(count_done(from) == 0, $sformatf("%s: never done", step),
                  $sformatf("test_done in %0d cycles", count_done(from)));
        end

        // TEST PIN GLITCH IN A SLOT
        // A low glitch across one rising edge gives up the sequence, and the pin's return
        // must start a fresh one from branch 0
        step = "test_en glitch in slot 2";
        start_sequence(4'd6, from);
        repeat (2 * SLOT + 10) @(negedge clk);
        @(posedge clk) #23 test_en = 1'b0;
        from = cycle;
        #20 test_en = 1'b1;
        repeat (START_CYCLES + 2) @(negedge clk);
        index = from;
        while (index < cycle && trace_busy[index] !== 1'b0) index++;
        check(index < cycle, $sformatf("%s: sequence given up", step), "test_busy never fell");
        repeat (4 * SLOT + 8) @(negedge clk);
        void'(check_sequence(step, index, START_CYCLES));
        @(posedge clk) #21 test_en = 1'b0;
        check_return(step, receive_enables(6), 16);

        // RESET IN A SLOT
        // First with the pin released in reset, then held through it, which must start a
        // fresh sequence from branch 0 because the synchroniser restarts low.
        for (int held = 0; held < 2; held++) begin
            step = held ? "reset in slot 1, test_en held" : "reset in slot 2";
            start_sequence(4'd6, from);
            repeat (held ? SLOT + 40 : 2 * SLOT + 17) @(negedge clk);
            @(posedge clk) #20 rst_n = 1'b0;
            #1 check_off($sformatf("%s: outputs off at once", step));
            wrong = 0;
            repeat (3) begin
                @(negedge clk);
                if (en !== 4'b0000 || sel !== 4'b0000 || test_busy !== 1'b0 || test_done !== 1'b0) wrong++;
            end
            check(wrong == 0, $sformatf("%s: outputs off in reset", step), $sformatf("%0d of 3 cycles on", wrong));
            if (!held) test_en = 1'b0;
            @(posedge clk) #9 rst_n = 1'b1;
            from = cycle;

            if (held) begin
                repeat (RELEASE_CYCLES + START_CYCLES + 4 * SLOT + 8) @(negedge clk);
                void'(check_sequence(step, from, RELEASE_CYCLES + START_CYCLES));
                @(posedge clk) #21 test_en = 1'b0;
                check_return(step, receive_enables(6), 16);
            end else begin
                wrong = 0;
                for (int k = 0; k < 40; k++) begin
                    @(negedge clk);
                    expected = receive_enables(6);
                    if (sel !== 4'b0000 || test_busy !== 1'b0 || test_done !== 1'b0 ||
                        !(en === expected || (k <= RELEASE_CYCLES && en === 4'b0000))) wrong++;
                end
                check(wrong == 0, $sformatf("%s: receive after release", step),
                      $sformatf("%0d of 40 cycles wrong", wrong));
            end
        end

        // SHORT TEST PULSES
        // Pulses shorter than one and than two periods, at four phases, are caught by zero,
        // one or two synchroniser samples. A caught pulse may start a sequence, which must
        // then be given up without test_done and without a select across an en change.
        @(negedge clk) gain = 4'd7;
        seen = '{0, 0, 0};
        for (int pulse = 0; pulse < 32; pulse++) begin
            width = pulse_widths[pulse / 4];
            phase = pulse_phases[pulse % 4];
            step = $sformatf("test_en pulse of %0d ns at %0d ns", width, phase);
            repeat (8) @(negedge clk);
            @(posedge clk) #(phase) test_en = 1'b1;
            from = cycle;
            #(width) test_en = 1'b0;
            check_return(step, receive_enables(7), 12);
            check(count_done(from) == 0, $sformatf("%s: never done", step),
                  $sformatf("test_done in %0d cycles", count_done(from)));
            if (count_busy(from) <= 2) seen[count_busy(from)]++;
        end
        $display("short pulses: %0d not caught, %0d busy for one cycle, %0d for two", seen[0], seen[1], seen[2]);

        // POWER-DOWN IN RECEIVE
        // The gain code changes while the macro is down and must show at wake-up
        step = "pd in receive";
        @(negedge clk) gain = 4'd8;
        repeat (4) @(negedge clk);
        check(en === 4'b1111 && macro_pd === 1'b0 && full_gm > 0.0, $sformatf("%s: awake before", step),
              $sformatf("en %b, macro_pd %b, model gm %g S", en, macro_pd, full_gm));
        @(posedge clk) #11 pd = 1'b1;
        check_asleep(step, 10);
        gain = 4'd5;
        check_asleep(step, 10);
        @(posedge clk) #9 pd = 1'b0;
        check_wake(step, receive_enables(5), 16, 1'b1);

        // POWER-DOWN PULSE
        // A pulse between two rising edges takes every branch off at once all the same, and the
        // macro sees the pulse as it is
        step = "pd pulse of 10 ns";
        @(posedge clk) #4 pd = 1'b1;
        #1 check(en === 4'b0000 && macro_pd === 1'b1, $sformatf("%s: off at once", step),
                 $sformatf("en %b, macro_pd %b", en, macro_pd));
        #9 pd = 1'b0;
        #1 check(en === 4'b0000 && macro_pd === 1'b0, $sformatf("%s: macro_pd ends with it", step),
                 $sformatf("en %b, macro_pd %b", en, macro_pd));
        check_wake(step, receive_enables(5), 16, 1'b0);

        // POWER-DOWN IN A SLOT
        // The sequence is given up, and test_en still high at wake-up must not restart it. Only a
        // new rising edge of test_en starts a fresh sequence from branch 0.
        step = "pd in slot 2";
        start_sequence(4'd6, from);
        repeat (2 * SLOT + 30) @(negedge clk);
        check(en == 4'b0100 && sel == en && test_busy === 1'b1, $sformatf("%s: selected before pd", step),
              $sformatf("en %b, sel %b, test_busy %b", en, sel, test_busy));
        @(posedge clk) #13 pd = 1'b1;
        check_asleep(step, 12);
        @(posedge clk) #7 pd = 1'b0;
        from = cycle;
        check_wake(step, receive_enables(6), 4 * SLOT + 20, 1'b1);
        check(count_busy(from) == 0 && count_done(from) == 0, $sformatf("%s: no restart", step),
              $sformatf("test_busy in %0d and test_done in %0d cycles after wake with test_en high",
                        count_busy(from), count_done(from)));
        @(posedge clk) #21 test_en = 1'b0;
        check_return(step, receive_enables(6), 8);
        start_sequence(4'd6, from);
        repeat (4 * SLOT + 8) @(negedge clk);
        void'(check_sequence($sformatf("%s, new test_en", step), from, START_CYCLES));
        @(posedge clk) #21 test_en = 1'b0;
        check_return(step, receive_enables(6), 16);

        // POWER-DOWN AT A SLOT CHANGE AND WHEN DONE
        // pd rises 3 ns after en moves to branch 1, ahead of its select
        step = "pd at the start of slot 1";
        start_sequence(4'd2, from);
        repeat (SLOT - 8) @(negedge clk);
        while (sel !== 4'b0000 && cycle < from + SLOT + START_CYCLES + 4) @(negedge clk);
        @(posedge clk) #2 check(en === 4'b0010 && sel === 4'b0000, $sformatf("%s: first cycle of the slot", step),
                                $sformatf("en %b, sel %b", en, sel));
        #1 pd = 1'b1;
        check_asleep(step, 6);
        @(posedge clk) #9 pd = 1'b0;
        from = cycle;
        check_wake(step, receive_enables(2), 80, 1'b1);
        check(count_busy(from) == 0, $sformatf("%s: no restart", step),
              $sformatf("test_busy in %0d cycles", count_busy(from)));
        @(posedge clk) #21 test_en = 1'b0;
        check_return(step, receive_enables(2), 8);

        step = "pd when done";
        start_sequence(4'd7, from);
        repeat (4 * SLOT + 10) @(negedge clk);
        check(test_done === 1'b1 && en === 4'b0000, $sformatf("%s: done before pd", step),
              $sformatf("test_done %b, en %b", test_done, en));
        @(posedge clk) #15 pd = 1'b1;
        check_asleep(step, 6);
        @(posedge clk) #9 pd = 1'b0;
        from = cycle;
        check_wake(step, receive_enables(7), 40, 1'b1);
        check(count_busy(from) == 0 && count_done(from) == 0, $sformatf("%s: no restart", step),
              $sformatf("test_busy in %0d and test_done in %0d cycles", count_busy(from), count_done(from)));
        @(posedge clk) #21 test_en = 1'b0;
        check_return(step, receive_enables(7), 8);

        // POWER-DOWN ACROSS RESET
        // pd falls in reset, so the macro's bias starts at once and its branches only after
        // reset release
        step = "pd across reset";
        @(posedge clk) #11 pd = 1'b1;
        check_asleep(step, 3);
        @(posedge clk) #20 rst_n = 1'b0;
        repeat (3) @(negedge clk);
        check(macro_pd === 1'b1, $sformatf("%s: pd holds through reset", step),
              $sformatf("macro_pd %b", macro_pd));
        @(posedge clk) #5 pd = 1'b0;
        wrong = 0;
        #1 repeat (3) begin
            if (en !== 4'b0000 || sel !== 4'b0000 || macro_pd !== 1'b0) wrong++;
            @(negedge clk);
        end
        check(wrong == 0, $sformatf("%s: bias on and branches off in reset", step),
              $sformatf("%0d of 3 cycles with macro_pd high or an output on", wrong));
        @(posedge clk) #9 rst_n = 1'b1;
        check_wake(step, receive_enables(7), 16, 1'b0);

        $display("result checks %0d", checks);
        $display("result failures %0d", failures);
        $finish;
    end

endmodule
