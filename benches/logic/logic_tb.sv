// Correlator testbench on the front-end model

`timescale 1ns / 1ps

module logic_tb;

    localparam realtime PERIOD = 125.0;
    localparam realtime BIT = 1000.0;
    localparam realtime HOST_PERIOD = 135.7;
    localparam int PHASES = 8;
    localparam logic [7:0] ADDRESS = 8'hF5;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       clear = 1'b0;
    logic       carrier = 1'b0;
    real        rf_dbm = -200.0;
    logic [7:0] address = ADDRESS;
    wire        rx;
    wire        wake;
    logic       en = 1'b1;
    wire        ready;

    frontend receiver (.rf_dbm(rf_dbm), .carrier(carrier), .clk(clk), .ready(ready), .rx(rx));

    correlator #(.ADDRESS_BITS(8)) dut (
        .clk(clk), .rst_n(rst_n), .rx(rx), .address(address), .clear(clear), .en(en), .wake(wake),
        .ready(ready)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // Record the first rise of wake
    realtime rise = -1.0;

    always @(posedge wake) if (rise < 0.0) rise = $realtime;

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
    // A frame that starts its settle at t must leave wake low until t + 9.5 us and have it
    // high at t + 10.5 us.
    function automatic logic woke_in_window(realtime frame_start, realtime first_rise,
                                            logic level);
        return first_rise > frame_start + 9.5 * BIT && first_rise <= frame_start + 10.5 * BIT
               && level === 1'b1;
    endfunction

    function automatic logic stayed_asleep(realtime first_rise, logic level);
        return first_rise < 0.0 && level === 1'b0;
    endfunction

    task automatic go_to(realtime when);
        if (when > $realtime) #(when - $realtime);
    endtask

    // Pick a settle start a few bits ahead, at a given offset from a falling clock edge
    function automatic realtime next_frame_start(int phase);
        return $ceil(($realtime + 2.0 * BIT) / PERIOD) * PERIOD + PERIOD / 2.0
               + (phase * PERIOD) / PHASES + 3.0;
    endfunction

    // Key the carrier for one frame: settle, start bit, address from its top bit
    task automatic send_frame(realtime frame_start, logic [7:0] sent, real power);
        logic [8:0] bits = {1'b1, sent};
        rf_dbm = power;
        for (int i = 8; i >= 0; i--) begin
            go_to(frame_start + (9 - i) * BIT);
            carrier = bits[i];
        end
        go_to(frame_start + 10.0 * BIT);
        carrier = 1'b0;
    endtask

    task automatic reset_all();
        carrier = 1'b0;
        clear = 1'b0;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #7.0 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        rise = -1.0;
    endtask

    // Send one frame and expect wake in its window, or none
    task automatic expect_frame(logic [7:0] sent, real power, int phase, logic should_wake,
                                inout logic ok, inout string detail);
        realtime start;
        reset_all();
        start = next_frame_start(phase);
        send_frame(start, sent, power);
        go_to(start + 12.0 * BIT);
        if (should_wake ? !woke_in_window(start, rise, wake) : !stayed_asleep(rise, wake)) begin
            ok = 1'b0;
            detail = $sformatf("%s%02h at %.0f dBm phase %0d: wake %b, rise %.0f ns; ", detail,
                               sent, power, phase, wake, rise < 0.0 ? -1.0 : rise - start);
        end
    endtask

    // Correct frames over every clock phase
    task automatic case_correct(real power);
        logic  ok = 1'b1;
        string detail = "";
        for (int p = 0; p < PHASES; p++) expect_frame(ADDRESS, power, p, 1'b1, ok, detail);
        report($sformatf("frame_F5_at_%0d_dBm_wakes", int'(power)), ok, detail);
    endtask

    // Every one-bit-wrong frame at -20 dBm
    task automatic case_one_bit_wrong();
        for (int b = 0; b < 8; b++) begin
            logic  ok = 1'b1;
            string detail = "";
            for (int p = 0; p < PHASES; p++)
                expect_frame(ADDRESS ^ (8'h01 << b), -20.0, p, 1'b0, ok, detail);
            report($sformatf("bit_%0d_wrong_at_-20_dBm_no_wake", b), ok, detail);
        end
    endtask

    // Other wrong addresses, drawn with a fixed seed
    task automatic case_other_addresses();
        localparam int COUNT = 24;
        logic       ok = 1'b1;
        string      detail = "";
        int         seed = 7;
        logic [7:0] sent;
        for (int i = 0; i < COUNT; i++) begin
            do sent = 8'($urandom(seed) >> 3); while ($countones(sent ^ ADDRESS) < 2);
            seed = seed + 1;
            expect_frame(sent, -20.0, i % PHASES, 1'b0, ok, detail);
        end
        report("other_wrong_addresses_at_-20_dBm_no_wake", ok, detail);
    endtask

    // A 0.3 us burst must not start a frame for address 0x00
    task automatic case_short_burst();
        logic    quiet_ok = 1'b1;
        logic    frame_ok = 1'b1;
        string   detail = "";
        realtime start;
        address = 8'h00;
        for (int p = 0; p < PHASES; p++) begin
            reset_all();
            start = next_frame_start(p);
            rf_dbm = -20.0;
            go_to(start + BIT);
            carrier = 1'b1;
            #300.0 carrier = 1'b0;
            go_to(start + 12.0 * BIT);
            if (!stayed_asleep(rise, wake)) begin
                quiet_ok = 1'b0;
                detail = $sformatf("%sphase %0d woke at %.0f ns; ", detail, p, rise - start);
            end

            // A frame 0x00 after it still wakes
            start = next_frame_start(p);
            send_frame(start, 8'h00, -40.0);
            go_to(start + 10.5 * BIT);
            frame_ok &= woke_in_window(start, rise, wake);
        end
        address = ADDRESS;
        report("burst_0p3us_for_address_00_no_wake", quiet_ok, detail);
        report("frame_00_after_burst_wakes", frame_ok);
    endtask

    // A wrong frame, then the right one 1 us after its last bit
    task automatic case_two_frames();
        logic    ok = 1'b1;
        string   detail = "";
        realtime first;
        for (int p = 0; p < PHASES; p++) begin
            reset_all();
            first = next_frame_start(p);
            send_frame(first, 8'h35, -20.0);
            send_frame(first + 10.0 * BIT, ADDRESS, -20.0);
            go_to(first + 20.5 * BIT);
            if (!woke_in_window(first + 10.0 * BIT, rise, wake)) begin
                ok = 1'b0;
                detail = $sformatf("%sphase %0d rise %.0f ns; ", detail, p,
                                   rise < 0.0 ? -1.0 : rise - first);
            end
        end
        report("two_frames_1us_apart_second_wakes", ok, detail);
    endtask

    // Release reset after the start bit, then send a frame once the rest has passed
    task automatic case_reset_mid_frame();
        logic    ok = 1'b1;
        string   detail = "";
        realtime first;
        realtime second;
        for (int r = 0; r < 4; r++) begin
            reset_all();
            first = next_frame_start(r);
            fork
                send_frame(first, ADDRESS, -30.0);
                begin
                    go_to(first + 1.5 * BIT);
                    rst_n = 1'b0;
                    go_to(first + 2.3 * BIT + r * 1.7 * BIT);
                    rst_n = 1'b1;
                end
            join
            if (!stayed_asleep(rise, wake)) begin
                ok = 1'b0;
                detail = $sformatf("%srelease %0d woke on the rest of the frame; ", detail, r);
            end
            second = next_frame_start(r) + 9.0 * BIT;
            send_frame(second, ADDRESS, -40.0);
            go_to(second + 10.5 * BIT);
            if (!woke_in_window(second, rise, wake)) begin
                ok = 1'b0;
                detail = $sformatf("%srelease %0d: no wake on the next frame; ", detail, r);
            end
        end
        report("reset_released_mid_frame", ok, detail);
    endtask

    // Clear from a host clock unrelated to the receiver's
    logic host_clk = 1'b0;

    always #(HOST_PERIOD / 2.0) host_clk = ~host_clk;

    task automatic case_clear_from_host();
        localparam int FRAMES = 6;
        logic    ok = 1'b1;
        string   detail = "";
        realtime start;
        realtime asserted;
        reset_all();
        for (int f = 0; f < FRAMES; f++) begin
            rise = -1.0;
            start = next_frame_start(f);
            send_frame(start, ADDRESS, -40.0);
            go_to(start + 10.5 * BIT);
            if (!woke_in_window(start, rise, wake)) begin
                ok = 1'b0;
                detail = $sformatf("%sframe %0d did not wake; ", detail, f);
            end

            // Hold clear from a host edge until the host sees wake low
            repeat (f + 1) @(posedge host_clk);
            clear = 1'b1;
            asserted = $realtime;
            for (int i = 0; i < 8 && wake !== 1'b0; i++) @(posedge host_clk);
            @(posedge host_clk);
            clear = 1'b0;
            if (wake !== 1'b0 || $realtime - asserted > 3.0 * PERIOD + 2.0 * HOST_PERIOD) begin
                ok = 1'b0;
                detail = $sformatf("%sframe %0d: wake %b %.0f ns after clear; ", detail, f,
                                   wake, $realtime - asserted);
            end
        end
        report("clear_from_unrelated_clock", ok, detail);
    endtask

    // Frames whose settle starts at en's rise after a sleep, and one sent while en is low
    task automatic case_enable();
        logic    wake_ok = 1'b1;
        logic    quiet_ok = 1'b1;
        string   detail = "";
        realtime start;
        for (int p = 0; p < PHASES; p++) begin
            reset_all();
            en = 1'b0;
            start = next_frame_start(p);
            send_frame(start, ADDRESS, -40.0);
            go_to(start + 12.0 * BIT);
            quiet_ok &= stayed_asleep(rise, wake);
            start = next_frame_start(p) + 5.0 * BIT;
            go_to(start);
            en = 1'b1;
            send_frame(start, ADDRESS, -40.0);
            go_to(start + 10.5 * BIT);
            if (!woke_in_window(start, rise, wake)) begin
                wake_ok = 1'b0;
                detail = $sformatf("%sphase %0d rise %.0f ns; ", detail, p,
                                   rise < 0.0 ? -1.0 : rise - start);
            end
        end
        report("frame_with_en_low_no_wake", quiet_ok);
        report("frame_from_en_rise_at_-40_dBm_wakes", wake_ok, detail);
    endtask

    // No carrier, no decision
    task automatic case_silence();
        int ones = 0;
        reset_all();
        repeat (200) begin
            @(posedge clk);
            if (rx !== 1'b0) ones++;
        end
        report("no_carrier_rx_low", ones == 0, $sformatf("%0d samples not 0", ones));
    endtask

    // Run every case
    initial begin
        $display("Checking silence");
        case_silence();

        $display("Checking correct frames");
        case_correct(-40.0);
        case_correct(-45.0);

        $display("Checking wrong frames at -20 dBm");
        case_one_bit_wrong();
        case_other_addresses();

        $display("Checking bursts, frame spacing, reset and clear");
        case_short_burst();
        case_two_frames();
        case_reset_mid_frame();
        case_clear_from_host();

        $display("Checking en");
        case_enable();

        $display("%0d passed, %0d failed", passed, failed);
        $display("failures = %0d", failed);
        $finish(0);
    end

    // Stop a hung run
    initial begin
        #(5.0e6);
        $display("FAIL finished_before_5ms");
        $display("failures = %0d", failed + 1);
        $finish(0);
    end

endmodule
