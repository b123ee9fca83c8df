// Self-checking testbench of the sequencer around a behavioural model of the channel.
`timescale 1ns / 1ps

module sequencer_tb;

    localparam real HALF_PERIOD   = 31.25;
    parameter  int  RANDOM_CYCLES = 100000;
    localparam int  CYCLE_LIMIT   = 400000;     // the whole run, directed cases included
    localparam real TOLERANCE     = 8.0e-3;
    localparam int  PRINT_LIMIT   = 60;

    // CLOCK AND PINS
    logic clk = 0, clock_on = 0;
    logic rst_n, enable;                        // unknown until the first reset
    logic test = 0, read_done = 0;
    logic reset_applied = 0;
    wire  peak;
    wire  ready, valid, timeout, pd, csa_rst, bl, s1, s2, s3, s4, s5, s6, inj;
    int   cycle = 0;

    // The clock stops low, after finishing its high phase.
    initial forever begin
        #(HALF_PERIOD);
        if (clock_on || clk) clk = ~clk;
    end

    always @(posedge clk) cycle <= cycle + 1;

    kispdh_sequencer dut (
        .clk(clk), .rst_n(rst_n), .enable(enable), .test(test), .read_done(read_done), .peak(peak),
        .ready(ready), .valid(valid), .timeout(timeout), .pd(pd), .csa_rst(csa_rst), .bl(bl),
        .s1(s1), .s2(s2), .s3(s3), .s4(s4), .s5(s5), .s6(s6), .inj(inj)
    );

    channel_model channel (
        .pd(pd), .csa_rst(csa_rst), .bl(bl), .s1(s1), .s2(s2), .s3(s3), .s4(s4), .s5(s5), .s6(s6),
        .inj(inj), .peak(peak)
    );

    wire ready_m, valid_m, timeout_m, pd_m, csa_rst_m, bl_m, s1_m, s2_m, s3_m, s4_m, s5_m, s6_m, inj_m;
    int  mode_m, age_m;

    sequencer_rules rules (
        .clk(clk), .rst_n(rst_n), .enable(enable), .test(test), .read_done(read_done), .peak(peak),
        .ready(ready_m), .valid(valid_m), .timeout(timeout_m), .pd(pd_m), .csa_rst(csa_rst_m), .bl(bl_m),
        .s1(s1_m), .s2(s2_m), .s3(s3_m), .s4(s4_m), .s5(s5_m), .s6(s6_m), .inj(inj_m),
        .mode(mode_m), .age(age_m)
    );

    wire [12:0] outputs  = {ready, valid, timeout, pd, csa_rst, bl, s1, s2, s3, s4, s5, s6, inj};
    wire [12:0] expected = {ready_m, valid_m, timeout_m, pd_m, csa_rst_m, bl_m, s1_m, s2_m, s3_m, s4_m, s5_m,
                            s6_m, inj_m};

    function automatic string output_name(input int bit_index);
        case (bit_index)
            12: return "ready";   11: return "valid"; 10: return "timeout"; 9: return "pd";
            8:  return "csa_rst"; 7:  return "bl";    6:  return "s1";      5: return "s2";
            4:  return "s3";      3:  return "s4";    2:  return "s5";      1: return "s6";
            default: return "inj";
        endcase
    endfunction

    function automatic string mode_name(input int mode);
        case (mode)
            0: return "OFF";   1: return "WAKE";  2: return "SETTLE"; 3: return "ARMED";
            4: return "REFRESH"; 5: return "TRACK"; 6: return "READ";  default: return "RESET";
        endcase
    endfunction

    // FAILURES
    int    failures = 0, checks = 0;
    string case_name = "start";

    task automatic fail(input string rule, input string detail);
        failures++;
        if (failures <= PRINT_LIMIT)
            $display("FAIL %0t cycle %0d [%s] %s: %s", $realtime, cycle, case_name, rule, detail);
        else if (failures == PRINT_LIMIT + 1)
            $display("FAIL ... further failures are counted and not printed");
    endtask

    // the message is only formatted when the check fails
    `define CHECK(condition, rule, detail) begin checks++; if ((condition) !== 1'b1) fail(rule, detail); end

    // RANDOM NUMBERS
    logic [31:0] seed = 32'h2f6e_2b1d;

    function int below(input int limit);
        seed = seed ^ (seed << 13);
        seed = seed ^ (seed >> 17);
        seed = seed ^ (seed << 5);
        return int'(seed % limit);
    endfunction

    function real uniform(input real low, input real high);
        return low + (high - low) * real'(below(1000001)) / 1.0e6;
    endfunction

    // STATE TABLE, EVERY CYCLE
    // Checked 2 ns after each rising clock edge and 1 ns after each change of rst_n or enable, so that the
    // asynchronous power-down is seen with the clock stopped.
    task compare_with_rules();
        checks++;
        if (outputs !== expected) begin
            for (int n = 12; n >= 0; n--)
                if (outputs[n] !== expected[n])
                    fail("state table", $sformatf("%s is %b, the switch set of %s (cycle %0d in it) has %b",
                         output_name(n), outputs[n], mode_name(mode_m), age_m, expected[n]));
        end
    endtask

    always @(posedge clk) begin
        #2;
        compare_with_rules();
    end

    always @(rst_n or enable) begin
        #1;
        compare_with_rules();
    end

    // SWITCH RULES
    logic [12:0] earlier = '0;
    logic        first_sample = 1;
    int          s2_open_with_s1 = 0;

    always @(posedge clk) begin
        #2;
        if (!$isunknown(outputs)) begin
            `CHECK(!(s1 && s3), "break-before-make", "S1 and S3 closed together");
            `CHECK(!(s2 && s3), "break-before-make", "S2 and S3 closed together");
            `CHECK(!s4 || s3, "read path", "S4 closed without the follower loop (S3)");
            `CHECK(valid == s4, "read path", "valid differs from S4");
            `CHECK(!(valid && ready), "ready and valid", "ready and valid high together");
            `CHECK(s5 || (s1 && s2 && !s3 && !s4 && !pd && !csa_rst && !bl && ready), "write path",
                  "S5 open while the write path is not closed with the channel armed");
            `CHECK(s2 || s5, "parked OTA", "S2 open while S5 is open");
            `CHECK(!pd || (outputs == 13'b0_0_0_1_1_1_1_1_0_0_1_1_0), "power-down",
                  "pd high with a switch set other than the parked one");
            `CHECK(bl || !csa_rst, "front-end resets", "CSA reset closed with the baseline switch open");
            `CHECK(s6 || (!csa_rst && !bl), "hold reset", "S6 open while a front-end reset is closed");

            s2_open_with_s1 = (!s2 && s1) ? s2_open_with_s1 + 1 : 0;
            `CHECK(s2_open_with_s1 <= 1, "parked OTA",
                  "S2 open with S1 closed for more than one cycle, so Vg is neither written nor parked");

            if (!first_sample && !pd) begin
                // earlier = {ready, valid, timeout, pd, csa_rst, bl, s1, s2, s3, s4, s5, s6, inj}
                if (s3 && !earlier[4])
                    `CHECK(!earlier[6] && !earlier[5], "break-before-make",
                          "S3 closed on the edge that opened S1 or S2");
                if (s2 && !earlier[5])
                    `CHECK(!earlier[4] && earlier[2] && s5, "break-before-make",
                          "S2 closed on the edge that opened S3, or onto an OTA output not parked by S5");
                if (s5 && s6 && !earlier[2] && !earlier[1])
                    `CHECK(ready || pd, "refresh", "S5 and S6 closed together outside the armed states");
                if (inj && !earlier[0])
                    `CHECK(ready && !s5 && !s6, "test injection", "injector stepped outside ARMED");
            end
            earlier      = outputs;
            first_sample = 0;
        end
    end

    always @(negedge inj)
        if (!pd) begin
            #0.1;
            `CHECK(csa_rst && bl, "test injection",
                  "injector returned while the CSA reset or the baseline switch was open");
        end

    // UNKNOWN OUTPUTS
    always @(posedge clk) begin
        #2;
        if (reset_applied) `CHECK(!$isunknown(outputs), "unknown output", $sformatf("outputs %b", outputs));
    end

    // PIN TIMING
    // Counts of the state table measured between output edges, independently of the cycle model.
    int pd_fell = -1, csa_opened = -1, s5_opened = -1, reset_began = -1, refresh_began = -1;
    int comparator_low = -1;
    logic [1:0] sampled_peak = 0;
    logic [12:0] last = '0;

    always @(posedge clk) begin
        sampled_peak = {sampled_peak[0], peak};
        #2;
        if (sampled_peak == 2'b10) comparator_low = cycle;
        if (!$isunknown(outputs) && !$isunknown(last) && !pd) begin
            // last = {ready, valid, timeout, pd, csa_rst, bl, s1, s2, s3, s4, s5, s6, inj}
            if (last[9]) pd_fell = cycle;
            if (last[8] && !csa_rst) begin
                if (reset_began < 0 && pd_fell >= 0)
                    `CHECK(cycle - pd_fell == 48, "WAKE length", $sformatf("%0d cycles", cycle - pd_fell));
                if (reset_began >= 0)
                    `CHECK(cycle - reset_began == 31, "RESET length",
                          $sformatf("front-end resets closed for %0d cycles", cycle - reset_began));
                csa_opened  = cycle;
                reset_began = -1;
            end
            if (!last[8] && csa_rst) reset_began = cycle;
            if (last[7] && !bl && csa_opened >= 0)
                `CHECK(cycle - csa_opened == 16, "baseline release",
                      $sformatf("baseline switch opened %0d cycles after the CSA reset", cycle - csa_opened));
            if (last[2] && !s5) begin
                if (refresh_began >= 0) begin
                    `CHECK(cycle - refresh_began == 2, "refresh length",
                          $sformatf("S5 and S6 closed for %0d cycles", cycle - refresh_began));
                end else if (csa_opened >= 0) begin
                    `CHECK(cycle - csa_opened == 64, "SETTLE length",
                          $sformatf("S5 opened %0d cycles after the CSA reset", cycle - csa_opened));
                end
                s5_opened     = cycle;
                refresh_began = -1;
            end
            if (last[1] && !s6 && s5_opened >= 0)
                `CHECK(cycle - s5_opened == 1, "arming order",
                      $sformatf("S6 opened %0d cycles after S5", cycle - s5_opened));
            if (!last[2] && s5 && !last[1] && s6) refresh_began = cycle;
            if (!last[0] && inj)
                `CHECK(cycle - s5_opened == 13, "injection time",
                      $sformatf("injector stepped %0d cycles after S5 opened", cycle - s5_opened));
            if (!last[2] && s5 && !s2 && ready && comparator_low >= 0)
                `CHECK(cycle - comparator_low == 5, "quiet count",
                      $sformatf("READ entered %0d cycles after the comparator was sampled low",
                                cycle - comparator_low));
        end
        if (pd) begin
            csa_opened = -1; s5_opened = -1; reset_began = -1; refresh_began = -1;
        end
        last = outputs;
    end

    // EVENTS
    int presented = 0, discarded = 0, injections = 0, refreshes = 0, timeouts = 0, wrong_values = 0;
    logic armed_since_reset = 0, valid_since_armed = 0;

    always @(posedge ready) begin
        armed_since_reset = 1;
        valid_since_armed = 0;
    end
    always @(posedge valid) valid_since_armed = 1;
    always @(posedge inj) injections++;
    always @(posedge timeout) timeouts++;
    always @(posedge s6) begin
        #0.1;
        if (s5 && ready) refreshes++;
    end
    always @(posedge csa_rst)
        if (!pd && armed_since_reset) begin
            if (valid_since_armed) presented++;
            else                   discarded++;
            armed_since_reset = 0;
        end

    // HELD VALUE
    // A presented value must be the peak of the pulse that last charged the hold, within 8 mV.
    real last_value, last_truth;

    always @(posedge valid) begin
        #1;
        last_value = channel.out_value;
        last_truth = channel.captured_peak();
        `CHECK(last_truth > 0.0, "held value", "valid rose with no capture in the channel");
        if (last_truth > 0.0) begin
            checks++;
            if (last_value - last_truth > TOLERANCE || last_truth - last_value > TOLERANCE) begin
                wrong_values++;
                fail("held value", $sformatf("presented %.4f V, the captured pulse peaked at %.4f V",
                     last_value, last_truth));
            end
        end
    end

    // MICROCONTROLLER
    // -1 never answers; otherwise read_done rises this many cycles after valid and stays high 3 cycles
    int answer_after = 10;

    always @(posedge valid) begin : answer
        int delay;
        delay = answer_after;
        if (delay >= 0) begin
            for (int n = 0; n < delay && valid; n++) @(posedge clk);
            if (valid) begin
                #17;
                read_done = 1;
                repeat (3) @(posedge clk);
                #17;
                read_done = 0;
            end
        end
    end

    // HELPERS
    task automatic run(input int count);
        repeat (count) @(posedge clk);
        #5;
    endtask

    task automatic run_until(input int limit, input int bit_index, input logic level, output int took);
        took = -1;
        for (int n = 0; n < limit; n++) begin
            @(posedge clk);
            #3;
            if (outputs[bit_index] === level) begin
                took = n + 1;
                break;
            end
        end
    endtask

    task automatic start_case(input string name);
        case_name  = name;
        presented  = 0;
        discarded  = 0;
        injections = 0;
        refreshes  = 0;
        timeouts   = 0;
        $display("case %s from cycle %0d", name, cycle);
    endtask

    task automatic expect_counts(input int want_presented, input int want_discarded, input int want_injections);
        `CHECK(presented == want_presented, "case outcome",
              $sformatf("%0d captures presented, expected %0d", presented, want_presented));
        `CHECK(discarded == want_discarded, "case outcome",
              $sformatf("%0d captures discarded, expected %0d", discarded, want_discarded));
        `CHECK(injections == want_injections, "case outcome",
              $sformatf("%0d test injections, expected %0d", injections, want_injections));
    endtask

    task automatic pulse(input real peak_volts);
        channel.add_pulse(peak_volts, 1000.0);
    endtask

    task automatic request_test();
        #11;
        test = 1;
        repeat (3) @(posedge clk);
        #11;
        test = 0;
    endtask

    // Wakes the channel from power-down and waits until it is armed with S6 open.
    task automatic wake();
        int took;
        #13;
        enable = 1;
        rst_n  = 1;
        clock_on = 1;
        run_until(200, 2, 1'b0, took);
        `CHECK(took > 0, "wake", "S5 never opened after enable");
        run(12);
    endtask

    task automatic stop_clock();
        clock_on = 0;
        wait (!clk);
        #(4 * HALF_PERIOD);
    endtask

    // Waits for the RESET that ends a capture, then until the channel has been armed for 12 cycles, past the
    // window in which a comparator rise is discarded.
    task automatic finish_capture();
        int n;
        for (n = 0; n < 8000 && !(mode_m == 7 || mode_m == 2); n++) @(posedge clk);
        `CHECK(n < 8000, "capture", "no RESET after a capture");
        for (n = 0; n < 200 && !(mode_m == 3 && age_m == 12); n++) @(posedge clk);
        `CHECK(n < 200, "re-arm", "the channel did not arm again after a capture");
        #7;
    endtask

    // DIRECTED CASES
    task automatic wait_armed(input int age, input int limit);
        for (int n = 0; n < limit && !(mode_m == 3 && age_m == age); n++) @(posedge clk);
        `CHECK(mode_m == 3 && age_m == age, "case setup", $sformatf("ARMED cycle %0d not reached", age));
        #7;
    endtask

    task automatic case_wake();
        int took;
        start_case("wake with the resets held");
        #13;
        rst_n = 1;
        enable = 1;
        clock_on = 1;
        run_until(10, 9, 1'b0, took);
        `CHECK(took >= 2 && took <= 4, "enable synchroniser",
              $sformatf("pd fell %0d cycles after enable", took));
        `CHECK(csa_rst && bl && s1 && s2 && s5 && s6 && !s3 && !s4 && !ready, "WAKE switch set",
              "resets and S1, S2, S5, S6 not all closed");
        run_until(100, 8, 1'b0, took);
        `CHECK(took == 48, "WAKE length", $sformatf("CSA reset opened after %0d cycles", took));
        run_until(100, 2, 1'b0, took);
        `CHECK(took == 64, "SETTLE length", $sformatf("S5 opened after %0d cycles", took));
        `CHECK(s6 && ready && s1 && s2, "arming order", "S6 not closed in the first armed cycle");
        run(1);
        `CHECK(!s6, "arming order", "S6 still closed two cycles after S5 opened");
        run(100);
        expect_counts(0, 0, 0);
    endtask

    task automatic case_capture(input real peak_volts, input int answer);
        int took;
        start_case($sformatf("capture of a %.1f V pulse, read_done %0d cycles after valid", peak_volts, answer));
        answer_after = answer;
        pulse(peak_volts);
        run_until(200, 11, 1'b1, took);
        `CHECK(took > 0, "capture", "no valid for the pulse");
        finish_capture();
        expect_counts(1, 0, 0);
        answer_after = 10;
    endtask

    task automatic case_refresh();
        start_case("refresh every 1024 armed cycles");
        run(3000);
        `CHECK(refreshes == 2, "refresh", $sformatf("%0d refreshes in 3000 armed cycles", refreshes));
        expect_counts(0, 0, 0);

        start_case("refresh count restarts on each ARMED entry");
        wait_armed(600, 1100);
        pulse(1.5);
        finish_capture();
        refreshes = 0;
        run(1000);
        `CHECK(refreshes == 0, "refresh", "a refresh within 1024 cycles of re-arming");
        run(40);
        `CHECK(refreshes == 1, "refresh", "no refresh 1024 cycles after re-arming");
        expect_counts(1, 0, 0);
    endtask

    task automatic case_refresh_in_track();
        start_case("refresh count stopped in TRACK");
        wait_armed(1016, 1100);
        channel.add_pulse(2.0, 4000.0);
        finish_capture();
        `CHECK(refreshes == 0, "refresh", "a refresh while the hold was being written");
        expect_counts(1, 0, 0);
    endtask

    // a pulse that starts this many cycles after a refresh closes S5 and S6
    task automatic case_after_refresh(input int delay, input int want_presented, input int want_discarded);
        int took;
        start_case($sformatf("pulse %0d cycles after a refresh began", delay));
        run_until(1100, 1, 1'b1, took);
        `CHECK(took > 0 && s5 && s6 && ready, "refresh", "no refresh found");
        run(delay);
        pulse(1.2);
        finish_capture();
        expect_counts(want_presented, want_discarded, 0);
    endtask

    task automatic case_before_refresh(input int lead, input int want_presented, input int want_discarded);
        start_case($sformatf("pulse %0d cycles before a refresh", lead));
        wait_armed(1023 - lead, 1100);
        pulse(1.2);
        finish_capture();
        expect_counts(want_presented, want_discarded, 0);
    endtask

    task automatic case_settle_pulse();
        int took;
        start_case("pulse peaking in SETTLE");
        pulse(1.0);
        run_until(400, 8, 1'b1, took);
        run_until(100, 8, 1'b0, took);
        run_until(30, 7, 1'b0, took);
        run(2);
        pulse(2.6);
        finish_capture();
        pulse(1.0);
        finish_capture();
        expect_counts(2, 1, 0);
    endtask

    task automatic case_test_early();
        int took;
        start_case("test request before the injection cycle");
        pulse(1.0);
        run_until(200, 11, 1'b1, took);
        request_test();
        finish_capture();
        finish_capture();
        run(300);
        expect_counts(2, 0, 1);
    endtask

    task automatic case_test_late();
        start_case("test request after the injection cycle");
        run(100);
        request_test();
        finish_capture();
        run(600);
        expect_counts(1, 0, 1);
    endtask

    task automatic case_test_twice();
        int took;
        start_case("two test rises before service");
        pulse(1.0);
        run_until(200, 11, 1'b1, took);
        request_test();
        run(2);
        request_test();
        finish_capture();
        finish_capture();
        run(600);
        expect_counts(2, 0, 1);

        start_case("test request during the injected capture");
        request_test();
        run(20);
        request_test();
        finish_capture();
        finish_capture();
        run(300);
        expect_counts(2, 0, 2);
    endtask

    task automatic case_pileup_track();
        int took;
        start_case("second comparator rise in TRACK");
        pulse(1.0);
        for (int n = 0; n < 2000 && !peak; n++) #1;
        for (int n = 0; n < 2000 && peak; n++) #1;
        run(1);
        pulse(1.5);
        run_until(300, 11, 1'b1, took);
        `CHECK(took > 0, "capture", "no valid after the pile-up");
        finish_capture();
        expect_counts(1, 0, 0);
    endtask

    // The second pulse starts lead_ns ahead of the edge that enters READ, the fifth edge after the comparator
    // falls, and charges the hold until S5 closes.
    task automatic case_pileup_read(input real lead_ns, input real delay_ns);
        realtime fell, entry, rise, drop;
        start_case($sformatf("pile-up %.0f ns before READ entry, comparator delay %.0f ns", lead_ns, delay_ns));
        channel.comparator_delay = delay_ns;
        pulse(1.0);
        for (int n = 0; n < 2000 && !peak; n++) #1;
        for (int n = 0; n < 2000 && peak; n++) #1;
        fell = $realtime;
        repeat (3) @(posedge clk);
        #(6 * HALF_PERIOD - lead_ns);
        pulse(1.9);
        for (int n = 0; n < 200 && s2; n++) #1;
        entry = $realtime;
        #300;
        rise = channel.last_rise;
        drop = channel.last_fall;
        $display("  READ entered %.1f ns after the comparator fell; the pile-up held it high from %.1f to %.1f ns",
                 entry - fell, rise - entry, drop - entry);
        `CHECK(rise > fell + 50.0, "case setup", "the pile-up did not raise the comparator around READ entry");
        finish_capture();
        channel.comparator_delay = 30.0;
        pulse(0.8);
        finish_capture();
        expect_counts(1, 1, 0);
    endtask

    // A pile-up that starts charging the hold about 20 ns before READ entry, with the comparator delay chosen so
    // that its whole pulse falls between the entry edge and the next one. The channel is evaluated on a 10 ns grid
    // (0.7 ns + 10 k), so the first and last charging steps are known in advance.
    task automatic case_short_pileup();
        realtime entry, first_step, stop_step;
        start_case("pile-up whose comparator pulse falls between two clock edges");
        pulse(1.0);
        for (int n = 0; n < 2000 && !peak; n++) #1;
        for (int n = 0; n < 2000 && peak; n++) #1;
        repeat (3) @(posedge clk);
        entry      = $realtime + 6 * HALF_PERIOD;
        first_step = 0.7 + 10.0 * $floor((entry - 20.7) / 10.0);
        stop_step  = 0.7 + 10.0 * ($floor((entry - 0.7) / 10.0) + 1.0);
        channel.comparator_delay = entry + HALF_PERIOD - (first_step + stop_step) / 2.0;
        #(first_step - 8.0 - $realtime);
        pulse(1.9);
        #(entry - $realtime + 300.0);
        $display("  comparator delay %.1f ns, comparator high from %.1f to %.1f ns after READ entry",
                 channel.comparator_delay, channel.last_rise - entry, channel.last_fall - entry);
        `CHECK(channel.last_rise > entry && channel.last_fall < entry + 2 * HALF_PERIOD, "case setup",
               "the comparator pulse is not between the entry edge and the next one");
        finish_capture();
        channel.comparator_delay = 30.0;
        pulse(0.8);
        finish_capture();
        expect_counts(1, 1, 0);
    endtask

    task automatic case_timeout();
        int took;
        start_case("time-out");
        channel.add_pulse(2.0, 30000.0);
        run_until(400, 10, 1'b1, took);
        `CHECK(took > 0, "time-out", "timeout never rose");
        `CHECK(!valid && s5 && !ready, "time-out", "time-out without RESET");
        run_until(200, 2, 1'b0, took);
        `CHECK(timeout, "time-out", "timeout fell before the next capture");
        run(2200);
        `CHECK(timeout, "time-out", "timeout fell before the next capture");
        pulse(1.2);
        run_until(400, 11, 1'b1, took);
        `CHECK(!timeout, "time-out", "timeout still high while a capture is presented");
        finish_capture();
        expect_counts(1, 1, 0);
        `CHECK(timeouts == 1, "time-out", $sformatf("%0d time-outs", timeouts));
    endtask

    // early: -1 none, otherwise a read_done pulse this many cycles after READ entry, before valid
    task automatic case_read_done(input string name, input int answer, input int early);
        int took;
        start_case(name);
        answer_after = answer;
        pulse(1.3);
        run_until(300, 5, 1'b0, took);
        `CHECK(took > 0, "READ", "READ not entered");
        if (early >= 0) begin
            repeat (early) @(posedge clk);
            #20;
            read_done = 1;
            #(2 * HALF_PERIOD);
            read_done = 0;
        end
        run_until(10, 11, 1'b1, took);
        `CHECK(took > 0, "READ", "no valid");
        if (early >= 0) begin
            int high;
            for (high = 1; high < 100 && valid; high++) begin @(posedge clk); #3; end
            $display("  valid high for %0d cycles", high - 1);
        end
        if (answer < 0) begin
            run(3000);
            `CHECK(valid && s4 && s3, "READ", "valid fell without read_done");
            #7;
            read_done = 1;
            run(3);
            read_done = 0;
        end
        finish_capture();
        expect_counts(1, 0, 0);
        answer_after = 10;
    endtask

    // power-down with the clock stopped, in the state that holds at that moment
    task automatic power_down_here(input string where, input int state);
        int held_mode;
        held_mode = mode_m;
        `CHECK(held_mode == state, "case setup", $sformatf("%s is not %s", mode_name(held_mode), mode_name(state)));
        stop_clock();
        #23;
        enable = 0;
        #40;
        `CHECK(pd && csa_rst && bl && s1 && s2 && s5 && s6 && !s3 && !s4 && !ready && !valid && !inj && !timeout,
              "power-down", $sformatf("outputs not parked with no clock, from %s (%s)", mode_name(held_mode),
              where));
        #200;
        clock_on = 1;
        run(20);
        `CHECK(pd, "power-down", "woke with enable low");
        wake();
    endtask

    task automatic case_enable_everywhere();
        int took;
        start_case("enable falling in every state");
        stop_clock();
        #10;
        enable = 0;
        #40;
        `CHECK(pd && s6 && !ready, "power-down", "not parked");
        #100;
        power_down_here("OFF", 0);

        #10 enable = 0;
        #200 enable = 1;
        run(20);
        power_down_here("WAKE", 1);
        #10 enable = 0;
        #200 enable = 1;
        run(60);
        power_down_here("SETTLE", 2);
        run(100);
        power_down_here("ARMED", 3);
        run_until(1200, 1, 1'b1, took);
        power_down_here("REFRESH", 4);
        pulse(1.5);
        run(5);
        `CHECK(mode_m == 5, "case setup", "TRACK not reached");
        power_down_here("TRACK", 5);
        answer_after = -1;
        pulse(1.5);
        run_until(300, 11, 1'b1, took);
        power_down_here("READ", 6);
        answer_after = 10;
        pulse(1.5);
        run_until(300, 11, 1'b1, took);
        run_until(100, 8, 1'b1, took);
        power_down_here("RESET", 7);
        channel.add_pulse(2.0, 30000.0);
        run_until(400, 10, 1'b1, took);
        run(5);
        power_down_here("RESET after a time-out", 7);
        request_test();
        run_until(100, 0, 1'b1, took);
        run(2);
        power_down_here("ARMED with the injector stepped", 3);
        run(300);
    endtask

    task automatic case_reset_orders();
        int took;
        start_case("rst_n falls first, enable released first");
        #9 rst_n = 0;
        #50 enable = 0;
        #50 enable = 1;
        run(20);
        `CHECK(pd, "reset order", "woke with rst_n low");
        #9 rst_n = 1;
        run_until(10, 9, 1'b0, took);
        `CHECK(took >= 2 && took <= 4, "reset order", $sformatf("pd fell %0d cycles after release", took));
        run_until(200, 2, 1'b0, took);
        run(10);

        start_case("enable falls first, rst_n released first");
        #9 enable = 0;
        #50 rst_n = 0;
        #50 rst_n = 1;
        run(20);
        `CHECK(pd, "reset order", "woke with enable low");
        #9 enable = 1;
        run_until(10, 9, 1'b0, took);
        `CHECK(took >= 2 && took <= 4, "reset order", $sformatf("pd fell %0d cycles after release", took));
        run_until(200, 2, 1'b0, took);
        run(10);

        start_case("rst_n pulse while armed, clock stopped");
        stop_clock();
        #9 rst_n = 0;
        #30;
        `CHECK(pd && !ready, "reset order", "rst_n low did not park the outputs without a clock");
        #30 rst_n = 1;
        clock_on = 1;
        run_until(200, 2, 1'b0, took);
        `CHECK(took > 0, "reset order", "did not arm after rst_n");
        run(10);
    endtask

    // RANDOM PHASE
    task automatic random_phase();
        int until_pulse, until_test, until_drop;
        start_case("random phase");
        until_pulse = 50;
        until_test  = 3000;
        until_drop  = 20000;
        for (int n = 0; n < RANDOM_CYCLES; n++) begin
            @(posedge clk);
            #(5 + below(50));

            if (--until_pulse <= 0) begin
                int kind;
                kind = below(100);
                if (!peak) channel.comparator_delay = uniform(10.0, 100.0);
                if (kind < 4) channel.add_pulse(uniform(2.0, 2.6), 30000.0);
                else          channel.add_pulse(uniform(0.4, 2.6), uniform(900.0, 1100.0));
                until_pulse = below(4) == 0 ? 8 + below(60) : 20 + below(250);
                // a slow pulse gets a quiet spell, or the next pulse would end its TRACK before the time-out
                if (kind < 4) until_pulse = 300 + below(100);
                case (below(20))
                    0:       answer_after = -1;
                    1, 2:    answer_after = 400 + below(2600);
                    3, 4, 5: answer_after = 40 + below(360);
                    default: answer_after = below(40);
                endcase
            end

            if (--until_test <= 0) begin
                test = 1;
                until_test = 500 + below(8000);
            end else if (test && below(3) == 0) begin
                test = 0;
            end

            if (valid && answer_after < 0 && below(500) == 0) begin
                read_done = 1;
                @(posedge clk);
                #11 read_done = 0;
            end

            if (--until_drop <= 0) begin
                int how;
                how = below(4);
                if (how == 0) begin
                    stop_clock();
                    #17;
                end
                if (how == 3) rst_n = 0;
                else          enable = 0;
                #(40 + below(2000));
                clock_on = 1;
                run(below(200));
                #(7 + below(40));
                rst_n  = 1;
                enable = 1;
                until_drop = 5000 + below(40000);
            end
        end
        test = 0;
        run(100);
        $display("random phase: %0d presented, %0d discarded, %0d injections, %0d refreshes, %0d time-outs",
                 presented, discarded, injections, refreshes, timeouts);
    endtask

    // COVERAGE OF THE STATE TABLE
    int previous_mode = 0;
    int transitions [8][8];

    always @(posedge clk) begin
        #1;
        if (mode_m != previous_mode) begin
            transitions[previous_mode][mode_m]++;
        end
        previous_mode = mode_m;
    end

    always @(negedge rules.running) begin
        #0.5;
        if (previous_mode != 0) transitions[previous_mode][0]++;
        previous_mode = 0;
    end

    task automatic report_coverage();
        string line;
        $display("transitions of the state table (from -> to: count)");
        for (int from = 0; from < 8; from++) begin
            line = "";
            for (int to = 0; to < 8; to++)
                if (transitions[from][to] > 0)
                    line = {line, $sformatf("  %s->%s: %0d", mode_name(from), mode_name(to), transitions[from][to])};
            if (line != "") $display("%s", line);
        end
        $display({"rises discarded in the first ARMED cycles %0d, late rises discarded in READ %0d, ",
                  "quiet count restarts %0d, forced refreshes %0d, injections %0d"},
                 rules.rejected, rules.late_discards, rules.quiet_restarts, rules.forced_refreshes, rules.injections);
    endtask

    // WATCHDOG
    always @(posedge clk)
        if (cycle > CYCLE_LIMIT) begin
            $display("bench stopped at its cycle limit of %0d before its end", CYCLE_LIMIT);
            $fatal(1);
        end

    // SEQUENCE
    initial begin
        $timeformat(-9, 1, " ns", 0);
        for (int from = 0; from < 8; from++)
            for (int to = 0; to < 8; to++) transitions[from][to] = 0;
        #1;
        rst_n  = 0;
        enable = 0;
        #1 reset_applied = 1;
        #100;
        case_wake();
        case_capture(1.0, 10);
        case_capture(2.6, 0);
        case_capture(0.4, 25);
        case_refresh();
        case_refresh_in_track();
        case_after_refresh(0, 0, 1);
        case_after_refresh(3, 0, 1);
        case_after_refresh(6, 0, 1);
        case_after_refresh(7, 1, 0);
        case_after_refresh(12, 1, 0);
        case_before_refresh(1, 0, 1);
        case_before_refresh(4, 1, 0);
        case_settle_pulse();
        case_test_early();
        case_test_late();
        case_test_twice();
        case_pileup_track();
        case_pileup_read(130.0, 30.0);
        case_pileup_read(90.0, 30.0);
        case_pileup_read(90.0, 110.0);
        case_short_pileup();
        case_timeout();
        case_read_done("read_done pulse in the first READ cycle, ignored", 6, 0);
        case_read_done("read_done pulse in the second READ cycle, before valid", 6, 1);
        case_read_done("read_done at once", 0, -1);
        case_read_done("read_done late, 5000 cycles", 5000, -1);
        case_read_done("read_done never, then given", -1, -1);
        case_enable_everywhere();
        case_reset_orders();
        random_phase();
        report_coverage();
        $display("checks made: %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
