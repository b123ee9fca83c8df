// Behavioural model of the kispdh channel around the sequencer, for the RTL testbench.
`timescale 1ns / 1ps

module channel_model (
    input  logic pd,
    input  logic csa_rst,
    input  logic bl,
    input  logic s1,
    input  logic s2,
    input  logic s3,
    input  logic s4,
    input  logic s5,
    input  logic s6,
    input  logic inj,
    output logic peak
);

    // LEVELS
    localparam real VBASE      = 0.25;
    localparam real VBL        = 0.30;
    localparam real TEST_PEAK  = 2.25;      // 200 fC test charge
    localparam real SLEW       = 8.0e-3;    // V/ns, 16 uA into the 2 pF hold
    localparam real RATE       = 2.5e-5;    // V/ns, 50 nA into the 2 pF hold
    localparam real STEP       = 10.0;      // ns
    localparam int  LOG_SIZE   = 64;

    // PULSE LOG
    // The shaper output is the sum of CR-RC pulses that started since the clamps last opened. The log keeps
    // every pulse, so the peak of a captured pulse can be found after the clamps have cut it.
    real pulse_start [LOG_SIZE];
    real pulse_height[LOG_SIZE];
    real pulse_tp    [LOG_SIZE];
    int  pulses;
    int  first_active;                      // first pulse since the clamps opened

    real clamp_release;
    real shaper, hold, out_value;
    real quiet_after;                       // every logged pulse has decayed by then
    real last_charge;
    real comparator_delay;
    real held_error;
    real last_rise, last_fall;              // of the comparator output
    logic charging, comparator_input, clamped;
    logic [31:0] error_state;

    initial begin
        pulses           = 0;
        first_active     = 0;
        clamp_release    = 0.0;
        shaper           = VBASE;
        quiet_after      = 0.0;
        comparator_input = 1'b0;
        hold             = VBL;
        out_value        = 0.0;
        last_charge      = -1.0;
        comparator_delay = 30.0;
        held_error       = 0.0;
        last_rise        = -1.0;
        last_fall        = -1.0;
        charging         = 1'b0;
        clamped          = 1'b1;
        error_state      = 32'h1234_5678;
        peak             = 1'b0;
    end

    // PULSES
    task automatic add_pulse(input real peak_volts, input real peaking_ns);
        int slot;
        slot = pulses % LOG_SIZE;
        pulse_start[slot]  = $realtime;
        pulse_height[slot] = peak_volts - VBASE;
        pulse_tp[slot]     = peaking_ns;
        pulses             = pulses + 1;
        if ($realtime + 20.0 * peaking_ns > quiet_after) quiet_after = $realtime + 20.0 * peaking_ns;
    endtask

    function real crrc(input real height, input real tp, input real t);
        real x;
        if (t <= 0.0) return 0.0;
        x = t / tp;
        if (x > 20.0) return 0.0;
        return height * x * $exp(1.0 - x);
    endfunction

    // sum of the pulses that started in [earliest, latest], at time t
    function real wave(input real earliest, input real latest, input real t);
        real sum;
        int first;
        sum   = VBASE;
        first = pulses > LOG_SIZE ? pulses - LOG_SIZE : 0;
        if (first < first_active) first = first_active;
        for (int n = first; n < pulses; n++) begin
            int slot;
            slot = n % LOG_SIZE;
            if (pulse_start[slot] >= earliest && pulse_start[slot] <= latest)
                sum += crrc(pulse_height[slot], pulse_tp[slot], t - pulse_start[slot]);
        end
        return sum;
    endfunction

    // Peak of the pulse that last charged the hold: the nearest local maximum of the shaper output, ahead of
    // the last charge if it was still rising then, behind it otherwise. Later pulses and the clamps are left
    // out, because they did not reach the hold.
    function real captured_peak();
        real t, here, next;
        if (last_charge < 0.0) return -1.0;
        t    = last_charge;
        here = wave(clamp_release, last_charge, t);
        next = wave(clamp_release, last_charge, t + STEP);
        if (next > here) begin
            for (int n = 0; n < 20000 && next > here; n++) begin
                t    = t + STEP;
                here = next;
                next = wave(clamp_release, last_charge, t + STEP);
            end
        end else begin
            next = wave(clamp_release, last_charge, t - STEP);
            for (int n = 0; n < 20000 && next > here && t - STEP >= clamp_release; n++) begin
                t    = t - STEP;
                here = next;
                next = wave(clamp_release, last_charge, t - STEP);
            end
        end
        return here;
    endfunction

    // HELD ERROR
    // each READ gets its own error of up to 3 mV, earliest a fixed-seed generator
    function real next_error();
        error_state = error_state ^ (error_state << 13);
        error_state = error_state ^ (error_state >> 17);
        error_state = error_state ^ (error_state << 5);
        return (real'(error_state % 6001) - 3000.0) * 1.0e-6;
    endfunction

    // TEST INJECTION
    // The injector steps onto the CSA input only when the CSA reset and the baseline switch are open. A return
    // with them open makes an equal negative pulse, which the testbench flags.
    always @(posedge inj)
        if (!pd && !csa_rst && !bl) add_pulse(TEST_PEAK, 1000.0);

    always @(negedge inj)
        if (!pd && !csa_rst && !bl) add_pulse(2.0 * VBASE - TEST_PEAK, 1000.0);

    always @(posedge peak) last_rise = $realtime;
    always @(negedge peak) last_fall = $realtime;

    always @(posedge s4) begin
        held_error = next_error();
        out_value  = hold + held_error;
    end

    // STEP
    // The channel is evaluated every 10 ns, off the clock edges. While the write path is closed (S1, S2 closed, S5
    // open) the hold follows the shaper upwards at no more than the slew of M1, and the comparator is high while
    // the hold charges faster than its 50 nA reference allows (25 mV/us into 2 pF). With S6 closed as well, M1
    // drives into S6 and the comparator is high while the shaper is above VBL.
    initial begin
        #0.7;
        forever begin
            logic write;
            real  rise;
            clamped = pd || csa_rst || bl;
            write   = s1 && s2 && !s5 && !pd;
            if (clamped) begin
                clamp_release = $realtime;
                first_active  = pulses;
            end
            if (!clamped && write && first_active < pulses) begin
                shaper = wave(clamp_release, $realtime, $realtime);
                if ($realtime > quiet_after) first_active = pulses;
            end else begin
                shaper = VBASE;
            end

            rise = 0.0;
            if (s6) begin
                hold     = VBL;
                charging = write && shaper > VBL + 1.0e-3;
            end else if (write && shaper > hold) begin
                rise         = (shaper - hold) < SLEW * STEP ? (shaper - hold) : SLEW * STEP;
                hold         = hold + rise;
                last_charge  = $realtime;
                charging     = rise > RATE * STEP;
            end else begin
                charging = 1'b0;
            end

            if (charging != comparator_input) begin
                comparator_input = charging;
                peak <= #(comparator_delay) charging;
            end
            if (s3 && s4) out_value = hold + held_error;

            // Nothing moves the hold while the write path is open or the shaper rests, so wait for the next
            // pulse or switch change. The shaper is only evaluated while the hold can follow it.
            if ((clamped || !write || first_active >= pulses) && !charging) begin
                @(pulses or s1 or s2 or s5 or s6 or pd or csa_rst or bl);
                #(0.7 + STEP * ($floor(($realtime - 0.7) / STEP) + 1.0) - $realtime);
            end else begin
                #(STEP);
            end
        end
    end

endmodule
