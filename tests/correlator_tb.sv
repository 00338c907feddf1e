// Correlator testbench

`timescale 1ns / 1ps

module correlator_tb;

    localparam realtime PERIOD = 125.0;
    localparam realtime BIT = 1000.0;
    localparam realtime DECISION_DELAY = 20.0;
    localparam int PHASES = 8;

    // Place carrier edges at these offsets from a falling clock edge
    function automatic realtime phase_offset(int phase);
        case (phase)
            0:       return 3.0;
            1:       return 17.0;
            2:       return 40.0;
            3:       return 61.0;
            4:       return 64.0;
            5:       return 88.0;
            6:       return 105.0;
            default: return 122.0;
        endcase
    endfunction

    logic       clk = 1'b0;
    logic       rst_n;
    logic       rx;
    logic       clear;
    logic       en = 1'b1;
    logic [7:0] address8;
    logic [3:0] address4;
    wire        wake8;
    wire        wake4;

    correlator #(.ADDRESS_BITS(8)) dut8 (
        .clk(clk), .rst_n(rst_n), .rx(rx), .address(address8), .clear(clear), .en(en), .wake(wake8),
        .ready()
    );

    correlator #(.ADDRESS_BITS(4)) dut4 (
        .clk(clk), .rst_n(rst_n), .rx(rx), .address(address4), .clear(clear), .en(en), .wake(wake4),
        .ready()
    );

    always #(PERIOD / 2) clk = ~clk;

    // Model the detector and comparator
    // The detector crosses the threshold attack_time after the carrier starts and stays
    // above it for release_time after the carrier stops. A carrier shorter than
    // attack_time is never seen.
    logic    carrier = 1'b0;
    realtime attack_time = 30.0;
    realtime release_time = 50.0;
    realtime on_since = -1.0e9;
    realtime off_since = -1.0e9;
    logic    peaked = 1'b0;

    always @(carrier) begin
        if (carrier) on_since = $realtime;
        else begin
            off_since = $realtime;
            peaked = ($realtime - on_since) >= attack_time;
        end
    end

    function automatic logic detected(realtime now);
        if (carrier && (now - on_since) >= attack_time) return 1'b1;
        if (peaked && (now - off_since) < release_time) return 1'b1;
        return 1'b0;
    endfunction

    always @(negedge clk) begin
        logic decision;
        decision = detected($realtime);
        rx <= #(DECISION_DELAY) decision;
    end

    // Record the first rise of each wake
    realtime rise8 = -1.0;
    realtime rise4 = -1.0;
    logic    unknown_seen = 1'b0;
    logic    watch_unknown = 1'b0;

    always @(posedge wake8) if (rise8 < 0) rise8 = $realtime;
    always @(posedge wake4) if (rise4 < 0) rise4 = $realtime;

    always @(wake8 or wake4) begin
        if (watch_unknown && ($isunknown(wake8) || $isunknown(wake4))) unknown_seen = 1'b1;
    end

    // Count and print the results
    int passed = 0;
    int failed = 0;

    function automatic void report(string name, logic ok, string detail = "");
        if (ok === 1'b1) begin
            passed++;
            $display("PASS %s", name);
        end else begin
            failed++;
            if (detail.len() > 0) $display("  %s", detail);
            $display("FAIL %s", name);
        end
    endfunction

    // Judge wake against the frame timing
    // A frame of n address bits must leave wake low until n + 1.5 bits after its start
    // and high at n + 2.5 bits.
    function automatic logic woke_in_window(realtime frame_start, int bits, realtime rise,
                                            logic level_after);
        realtime earliest = frame_start + (bits + 1.5) * BIT;
        realtime latest = frame_start + (bits + 2.5) * BIT;
        return rise > earliest && rise <= latest && level_after === 1'b1;
    endfunction

    function automatic logic stayed_asleep(realtime rise, logic level_after);
        return rise < 0 && level_after === 1'b0;
    endfunction

    // Wait until an absolute time
    task automatic go_to(realtime when);
        if (when > $realtime) #(when - $realtime);
    endtask

    // Start a frame at the given phase, at least a few bits from now
    function automatic realtime next_frame_start(realtime phase);
        return $ceil(($realtime + 2.0 * BIT) / PERIOD) * PERIOD + phase;
    endfunction

    task automatic reset_all();
        rst_n = 1'b0;
        carrier = 1'b0;
        clear = 1'b0;
        repeat (3) @(posedge clk);
        #7.0 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        rise8 = -1.0;
        rise4 = -1.0;
    endtask

    // Send bit slots after the settle, each edge moved by its own shift
    // Slot 0 is the start bit, and edge_shift[s] moves the edge that opens slot s.
    realtime edge_shift [18];

    task automatic send_slots(realtime frame_start, logic [16:0] levels, int slots);
        logic level_before;
        logic level_after;
        for (int s = 0; s <= slots; s++) begin
            level_before = (s == 0) ? 1'b0 : levels[s - 1];
            level_after = (s == slots) ? 1'b0 : levels[s];
            if (level_before != level_after) begin
                go_to(frame_start + BIT * (s + 1) + edge_shift[s]);
                carrier = level_after;
            end
        end
    endtask

    function automatic logic [16:0] frame_levels(logic [15:0] address, int bits);
        logic [16:0] levels = '0;
        levels[0] = 1'b1;
        for (int i = 0; i < bits; i++) levels[i + 1] = address[bits - 1 - i];
        return levels;
    endfunction

    task automatic send_frame(realtime frame_start, logic [15:0] address, int bits);
        for (int s = 0; s < 18; s++) edge_shift[s] = 0.0;
        send_slots(frame_start, frame_levels(address, bits), bits + 1);
    endtask

    // Send one frame and judge wake8 against it
    task automatic expect_wake8(realtime frame_start, logic [7:0] sent, inout logic ok,
                                inout string detail, input int phase);
        rise8 = -1.0;
        send_frame(frame_start, sent, 8);
        go_to(frame_start + 10.5 * BIT);
        if (!woke_in_window(frame_start, 8, rise8, wake8)) begin
            ok = 1'b0;
            detail = $sformatf("%sphase %0d rise %.1f ns after start; ", detail, phase,
                               rise8 < 0 ? -1.0 : rise8 - frame_start);
        end
    endtask

    task automatic expect_no_wake8(realtime frame_start, logic [7:0] sent, inout logic ok,
                                   inout string detail, input int phase);
        rise8 = -1.0;
        send_frame(frame_start, sent, 8);
        go_to(frame_start + 12.0 * BIT);
        if (!stayed_asleep(rise8, wake8)) begin
            ok = 1'b0;
            detail = $sformatf("%sphase %0d woke at %.1f ns; ", detail, phase, rise8 - frame_start);
        end
    endtask

    task automatic set_detector(realtime new_attack, realtime new_release);
        attack_time = new_attack;
        release_time = new_release;
    endtask

    // Check the judges on made-up answers
    task automatic check_judges();
        report("judge_accepts_wake_at_9p75us", woke_in_window(0.0, 8, 9750.0, 1'b1));
        report("judge_rejects_wake_at_9p4us", !woke_in_window(0.0, 8, 9400.0, 1'b1));
        report("judge_rejects_wake_at_10p6us", !woke_in_window(0.0, 8, 10600.0, 1'b1));
        report("judge_rejects_wake_early_for_later_frame_start",
               !woke_in_window(1000.0, 8, 9750.0, 1'b1));
        report("judge_rejects_missing_wake", !woke_in_window(0.0, 8, -1.0, 1'b0));
        report("judge_rejects_unknown_wake", !woke_in_window(0.0, 8, 9750.0, 1'bx));
        report("judge_uses_address_length", woke_in_window(0.0, 4, 5750.0, 1'b1)
               && !woke_in_window(0.0, 8, 5750.0, 1'b1));
        report("judge_accepts_receiver_asleep", stayed_asleep(-1.0, 1'b0));
        report("judge_rejects_wake_that_came_and_went", !stayed_asleep(9750.0, 1'b0));
        report("judge_rejects_unknown_sleeping_wake", !stayed_asleep(-1.0, 1'bx));
    endtask

    task automatic case_known_after_reset();
        logic ok;
        rx = 1'bx;
        clear = 1'bx;
        rst_n = 1'b0;
        #1.0;
        ok = wake8 === 1'b0 && wake4 === 1'b0;
        clear = 1'b0;
        repeat (2) @(posedge clk);
        #7.0 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        ok &= wake8 === 1'b0 && wake4 === 1'b0;
        watch_unknown = 1'b1;
        report("wake_known_after_reset", ok);
    endtask

    task automatic case_correct_frame(string name, realtime new_attack, realtime new_release);
        logic    ok = 1'b1;
        string   detail = "";
        realtime start;
        realtime earliest = 1.0e9;
        realtime latest = -1.0e9;
        set_detector(new_attack, new_release);
        address8 = 8'hF5;
        for (int p = 0; p < PHASES; p++) begin
            reset_all();
            start = next_frame_start(phase_offset(p));
            expect_wake8(start, 8'hF5, ok, detail, p);
            if (rise8 >= 0 && rise8 - start < earliest) earliest = rise8 - start;
            if (rise8 >= 0 && rise8 - start > latest) latest = rise8 - start;
        end
        $display("  wake rose %.3f to %.3f us after the frame start", earliest / BIT, latest / BIT);
        report(name, ok, detail);
    endtask

    task automatic case_one_bit_wrong(realtime new_attack, realtime new_release);
        set_detector(new_attack, new_release);
        address8 = 8'hF5;
        for (int b = 7; b >= 0; b--) begin
            logic  ok = 1'b1;
            string detail = "";
            for (int p = 0; p < PHASES; p++) begin
                reset_all();
                expect_no_wake8(next_frame_start(phase_offset(p)), 8'hF5 ^ (8'h01 << b), ok,
                                detail, p);
            end
            report($sformatf("one_bit_wrong_F5_bit%0d_release_%0dns", b, int'(new_release)),
                   ok, detail);
        end
    endtask

    task automatic case_wrong_address(string name, logic [7:0] receiver, logic [7:0] sent,
                                      realtime new_attack, realtime new_release);
        logic  ok = 1'b1;
        string detail = "";
        set_detector(new_attack, new_release);
        address8 = receiver;
        for (int p = 0; p < PHASES; p++) begin
            reset_all();
            expect_no_wake8(next_frame_start(phase_offset(p)), sent, ok, detail, p);
        end
        report(name, ok, detail);
    endtask

    task automatic case_short_burst();
        logic    ok = 1'b1;
        string   detail = "";
        realtime start;
        set_detector(30.0, 50.0);
        address8 = 8'h00;
        for (int p = 0; p < PHASES; p++) begin
            reset_all();
            start = next_frame_start(phase_offset(p));
            go_to(start + BIT);
            carrier = 1'b1;
            #300.0 carrier = 1'b0;
            go_to(start + 12.0 * BIT);
            if (!stayed_asleep(rise8, wake8)) begin
                ok = 1'b0;
                detail = $sformatf("%sphase %0d woke; ", detail, p);
            end
        end
        report("burst_0x00", ok, detail);
    endtask

    task automatic case_burst_then_frame();
        logic    ok = 1'b1;
        string   detail = "";
        realtime start;
        set_detector(30.0, 50.0);
        address8 = 8'h00;
        for (int p = 0; p < PHASES; p++) begin
            reset_all();
            start = next_frame_start(phase_offset(p));
            go_to(start + BIT);
            carrier = 1'b1;
            #300.0 carrier = 1'b0;
            expect_wake8(start + 2.0 * BIT, 8'h00, ok, detail, p);
        end
        report("burst_then_frame_00_wakes", ok, detail);
    endtask

    task automatic case_two_frames();
        logic    ok = 1'b1;
        string   detail = "";
        realtime first;
        set_detector(10.0, 300.0);
        address8 = 8'hF5;
        for (int p = 0; p < PHASES; p++) begin
            reset_all();
            first = next_frame_start(phase_offset(p));
            send_frame(first, 8'h35, 8);
            expect_wake8(first + 10.0 * BIT, 8'hF5, ok, detail, p);
        end
        report("back_to_back", ok, detail);
    endtask

    function automatic realtime clear_offset(int index);
        case (index)
            0:       return 0.001;
            1:       return 10.0;
            2:       return 31.0;
            3:       return 62.0;
            4:       return 63.0;
            5:       return 95.0;
            default: return 124.9;
        endcase
    endfunction

    task automatic case_clear();
        localparam int CLEARS = 7;
        logic    cleared_ok = 1'b1;
        logic    again_ok = 1'b1;
        string   cleared_detail = "";
        string   again_detail = "";
        realtime asserted;
        realtime latency;
        realtime longest = 0.0;
        set_detector(30.0, 50.0);
        address8 = 8'hF5;
        reset_all();
        for (int c = 0; c < CLEARS; c++) begin
            expect_wake8(next_frame_start(phase_offset(c)), 8'hF5, again_ok, again_detail, c);

            // Hold clear until wake falls, for at most eight periods
            @(posedge clk);
            #(clear_offset(c));
            clear = 1'b1;
            asserted = $realtime;
            for (int i = 0; i < 8 && wake8 !== 1'b0; i++) @(wake8 or posedge clk);
            latency = $realtime - asserted;
            if (latency > longest) longest = latency;
            #(PERIOD * 0.37) clear = 1'b0;
            go_to($realtime + BIT);
            if (wake8 !== 1'b0 || latency > 3.0 * PERIOD) begin
                cleared_ok = 1'b0;
                cleared_detail = $sformatf("%soffset %.3f ns latency %.1f ns wake %b; ",
                                           cleared_detail, clear_offset(c), latency, wake8);
            end
        end
        $display("  wake fell at most %.1f ns after clear", longest);
        report("clear_async", cleared_ok, cleared_detail);
        report("frame_after_clear_wakes_again", again_ok, again_detail);
    endtask

    task automatic case_clear_held();
        logic    ok;
        realtime start;
        set_detector(30.0, 50.0);
        address8 = 8'hF5;
        reset_all();
        start = next_frame_start(phase_offset(2));
        go_to(start - 3.0 * BIT);
        clear = 1'b1;
        send_frame(start, 8'hF5, 8);
        go_to(start + 12.0 * BIT);
        clear = 1'b0;
        go_to(start + 14.0 * BIT);
        ok = stayed_asleep(rise8, wake8);
        report("clear_held_keeps_wake_low", ok);
    endtask

    task automatic case_reset_mid_frame();
        localparam int RELEASES = 4;
        logic    ok = 1'b1;
        string   detail = "";
        realtime first;
        set_detector(30.0, 50.0);
        address8 = 8'hF5;
        for (int r = 0; r < RELEASES; r++) begin
            reset_all();
            first = next_frame_start(phase_offset(r));
            go_to(first + 500.0);
            rst_n = 1'b0;
            #1.0 if (wake8 !== 1'b0) ok = 1'b0;

            // Release reset after the start bit, then send a whole frame once the false
            // frame that the rest of this one can start has ended
            fork
                send_frame(first, 8'hF5, 8);
                begin
                    go_to(first + 2300.3 + 2400.0 * r);
                    rst_n = 1'b1;
                end
            join
            expect_wake8(first + 20.0 * BIT, 8'hF5, ok, detail, r);
        end
        report("reset_mid_frame_then_frame_wakes", ok, detail);
    endtask

    // Release reset inside a train of frames 1 us apart
    // The gap between frames lasts one bit, as a 0 bit inside the address does, so a
    // correlator that comes out of reset inside the train can take a 1 bit of the address
    // for a start bit and keep that framing for every later frame.
    task automatic case_frame_train();
        localparam int FRAMES = 4;
        logic    ok = 1'b1;
        string   detail = "";
        realtime first;
        set_detector(30.0, 50.0);
        address8 = 8'hF5;
        for (int r = 0; r < 9; r++) begin
            reset_all();
            first = next_frame_start(phase_offset(r % PHASES));
            rst_n = 1'b0;
            fork
                for (int f = 0; f < FRAMES; f++) send_frame(first + 10.0 * BIT * f, 8'hF5, 8);
                begin
                    go_to(first + 2.3 * BIT + r * BIT);
                    rst_n = 1'b1;
                end
            join
            if (rise8 < 0.0 || rise8 > first + 2.0 * 10.0 * BIT + 10.5 * BIT) begin
                ok = 1'b0;
                detail = $sformatf("%srelease after slot %0d: %s; ", detail, r + 1,
                                   rise8 < 0.0 ? "no wake in the train" : "woke late");
            end
        end
        report("frame_train_reset_released_inside", ok, detail);
    endtask

    task automatic case_jitter(string name, realtime rise_shift, realtime fall_shift,
                               logic mixed);
        logic        ok = 1'b1;
        string       detail = "";
        realtime     start;
        logic [16:0] levels;
        set_detector(30.0, 50.0);
        address8 = 8'hF5;
        levels = frame_levels(8'hF5, 8);
        for (int p = 0; p < PHASES; p++) begin
            reset_all();
            start = next_frame_start(phase_offset(p));

            // Move each rising and falling edge by one sample
            for (int s = 0; s < 18; s++) begin
                edge_shift[s] = (s > 0 && levels[s - 1]) ? fall_shift : rise_shift;
                if (mixed && ((s + p) % 2 == 1)) edge_shift[s] = -edge_shift[s];
            end
            rise8 = -1.0;
            send_slots(start, levels, 9);
            go_to(start + 10.5 * BIT);
            if (!woke_in_window(start, 8, rise8, wake8)) begin
                ok = 1'b0;
                detail = $sformatf("%sphase %0d rise %.1f ns; ", detail, p,
                                   rise8 < 0 ? -1.0 : rise8 - start);
            end
        end
        report(name, ok, detail);
    endtask

    task automatic case_four_bits();
        logic    wake_ok = 1'b1;
        logic    wrong_ok = 1'b1;
        realtime start;
        set_detector(30.0, 50.0);
        address4 = 4'hA;
        for (int p = 0; p < PHASES; p++) begin
            reset_all();
            start = next_frame_start(phase_offset(p));
            send_frame(start, 4'hA, 4);
            go_to(start + 6.5 * BIT);
            wake_ok &= woke_in_window(start, 4, rise4, wake4);

            reset_all();
            start = next_frame_start(phase_offset(p));
            send_frame(start, 4'hB, 4);
            go_to(start + 8.0 * BIT);
            wrong_ok &= stayed_asleep(rise4, wake4);
        end
        report("four_bit_address_A_wakes", wake_ok);
        report("four_bit_address_B_sent_to_A_no_wake", wrong_ok);
    endtask

    // A frame while en is low is ignored, even with rx toggling
    task automatic case_enable_low();
        logic    ok;
        realtime start;
        set_detector(30.0, 50.0);
        address8 = 8'hF5;
        reset_all();
        en = 1'b0;
        start = next_frame_start(phase_offset(1));
        send_frame(start, 8'hF5, 8);
        go_to(start + 12.0 * BIT);
        ok = stayed_asleep(rise8, wake8);
        en = 1'b1;
        report("frame_with_en_low_no_wake", ok);
    endtask

    // ready follows en through two flops
    task automatic case_ready();
        logic    ok = 1'b1;
        string   detail = "";
        realtime dropped;
        realtime raised;
        reset_all();
        @(negedge clk);
        en = 1'b0;
        dropped = $realtime;
        @(negedge dut8.ready);
        if ($realtime - dropped < 1.0 * PERIOD || $realtime - dropped > 2.0 * PERIOD) begin
            ok = 1'b0;
            detail = $sformatf("%sready fell %.1f ns after en; ", detail, $realtime - dropped);
        end
        go_to($realtime + 3.3 * PERIOD);
        en = 1'b1;
        raised = $realtime;
        @(posedge dut8.ready);
        if ($realtime - raised < 1.0 * PERIOD || $realtime - raised > 2.0 * PERIOD) begin
            ok = 1'b0;
            detail = $sformatf("%sready rose %.1f ns after en; ", detail, $realtime - raised);
        end
        report("ready_two_flops_after_en", ok, detail);
    endtask

    // wake holds through sleep until clear, and a frame after en rises wakes again
    task automatic case_enable_cycle();
        logic    kept_ok;
        logic    cleared_ok;
        logic    again_ok = 1'b1;
        string   detail = "";
        realtime start;
        set_detector(30.0, 50.0);
        address8 = 8'hF5;
        reset_all();
        expect_wake8(next_frame_start(phase_offset(3)), 8'hF5, again_ok, detail, 3);
        en = 1'b0;
        go_to($realtime + 20.0 * BIT);
        kept_ok = wake8 === 1'b1;
        clear = 1'b1;
        go_to($realtime + 4.0 * PERIOD);
        clear = 1'b0;
        cleared_ok = wake8 === 1'b0;
        for (int p = 0; p < PHASES; p++) begin
            en = 1'b0;
            go_to($realtime + 5.0 * BIT);
            start = next_frame_start(phase_offset(p));
            go_to(start);
            en = 1'b1;
            expect_wake8(start, 8'hF5, again_ok, detail, p);
            clear = 1'b1;
            go_to($realtime + 4.0 * PERIOD);
            clear = 1'b0;
        end
        report("wake_kept_while_en_low", kept_ok);
        report("clear_while_en_low", cleared_ok);
        report("frame_from_en_rise_wakes", again_ok, detail);
    endtask

    // Run every case
    initial begin
        $display("Checking the judges");
        check_judges();

        $display("Checking reset");
        address8 = 8'hF5;
        address4 = 4'hA;
        case_known_after_reset();

        $display("Checking frames");
        case_correct_frame("frame_F5_wakes_between_9p5_and_10p5us", 30.0, 50.0);
        case_correct_frame("frame_F5_slow_attack_wakes", 150.0, 50.0);
        case_correct_frame("frame_F5_slow_release_wakes", 10.0, 300.0);
        case_one_bit_wrong(30.0, 50.0);
        case_one_bit_wrong(10.0, 300.0);
        case_wrong_address("frame_E0_to_F0_no_wake", 8'hF0, 8'hE0, 30.0, 50.0);
        case_wrong_address("frame_E5_to_F5_slow_release_no_wake", 8'hF5, 8'hE5, 10.0, 300.0);

        $display("Checking bursts and frame spacing");
        case_short_burst();
        case_burst_then_frame();
        case_two_frames();

        $display("Checking clear and reset");
        case_clear();
        case_clear_held();
        case_reset_mid_frame();
        case_frame_train();

        $display("Checking en");
        case_enable_low();
        case_ready();
        case_enable_cycle();

        $display("Checking edge jitter");
        case_jitter("jitter_ones_one_sample_wide", -PERIOD, PERIOD, 1'b0);
        case_jitter("jitter_ones_one_sample_narrow", PERIOD, -PERIOD, 1'b0);
        case_jitter("jitter_edges_alternate_early_late", PERIOD, PERIOD, 1'b1);

        $display("Checking a four-bit address");
        case_four_bits();

        report("wake_never_unknown_after_reset", !unknown_seen);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

    // Stop a hung run
    initial begin
        #(20.0e6);
        report("finished_before_20ms", 1'b0);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
