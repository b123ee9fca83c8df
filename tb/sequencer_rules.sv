// Cycle model of the sequencer's state table, the reference that the testbench compares the RTL with.
`timescale 1ns / 1ps

module sequencer_rules (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic test,
    input  logic read_done,
    input  logic peak,
    output logic ready,
    output logic valid,
    output logic timeout,
    output logic pd,
    output logic csa_rst,
    output logic bl,
    output logic s1,
    output logic s2,
    output logic s3,
    output logic s4,
    output logic s5,
    output logic s6,
    output logic inj,
    output int   mode,
    output int   age
);

    // CYCLE COUNTS
    localparam int WAKE_LENGTH     = 48;
    localparam int SETTLE_LENGTH   = 64;
    localparam int BASELINE_OPENS  = 16;
    localparam int REJECT_WINDOW   = 8;
    localparam int INJECT_AT       = 12;
    localparam int REFRESH_EVERY   = 1024;
    localparam int REFRESH_LENGTH  = 2;
    localparam int QUIET_LENGTH    = 4;
    localparam int TRACK_LIMIT     = 256;
    localparam int RESET_LENGTH    = 32;
    localparam int INJECT_RETURN   = 8;
    localparam int FOLLOW_AT       = 1;     // S3 closes this many cycles after S1 opens
    localparam int PRESENT_AT      = 3;     // S4 and valid, once a late comparator rise has come through

    localparam int OFF = 0, WAKE = 1, SETTLE = 2, ARMED = 3, REFRESH = 4, TRACK = 5, READ = 6, RESET = 7;

    logic [1:0] awake;
    logic [2:0] comparator, request_in, done_in, toggled;
    logic       flipped;
    int   quiet;
    logic request, injecting, timed;

    logic high, rise, asked, done, leave, late, edge_seen;

    // coverage
    int rejected = 0, late_discards = 0, quiet_restarts = 0, forced_refreshes = 0, injections = 0;
    wire  running = rst_n & enable;

    // SWITCH SETS
    // {ready, valid, pd, csa_rst, bl, s1, s2, s3, s4, s5, s6} of the state that holds during a cycle; the
    // outputs show it from the next edge
    function logic [10:0] switches();
        logic r, v, p, c, b, a1, a2, a3, a4, a5, a6;
        {r, v, p, c, b, a1, a2, a3, a4, a5, a6} = 11'b00_111_11_00_11;
        case (mode)
            WAKE:
                p = 0;
            SETTLE: begin
                p = 0; c = 0;
                b = age < BASELINE_OPENS;
            end
            ARMED: begin
                p = 0; c = 0; b = 0; r = 1;
                a5 = 0;
                a6 = age == 0;
            end
            REFRESH: begin
                p = 0; c = 0; b = 0; r = 1;
            end
            TRACK: begin
                p = 0; c = 0; b = 0; r = 1;
                a6 = 0;
                a5 = leave;
                a2 = !leave;
            end
            READ: begin
                p = 0; c = 0; b = 0;
                a1 = 0; a2 = 0; a6 = 0;
                a3 = age >= FOLLOW_AT;
                a4 = age >= PRESENT_AT && !late;
                v  = a4;
            end
            RESET: begin
                p = 0;
                c  = age >= 1;
                b  = age >= 1;
                a2 = age >= 1;
                a6 = age >= 1;
            end
            default: ;
        endcase
        return {r, v, p, c, b, a1, a2, a3, a4, a5, a6};
    endfunction

    task enter(input int next);
        mode = next;
        age  = 0;
    endtask

    // A comparator pulse shorter than a cycle still counts as a late rise in READ, through its rising edge.
    always @(posedge peak or negedge running)
        if (!running) flipped = 0;
        else          flipped = !flipped;

    // STATE
    always @(posedge clk or negedge running) begin
        if (!running) begin
            mode      = OFF;
            age       = 0;
            quiet     = 0;
            request   = 0;
            injecting = 0;
            timed     = 0;
            awake     = 0;
            comparator = 0;
            request_in = 0;
            done_in    = 0;
            toggled    = 0;
            {ready, valid, pd, csa_rst, bl, s1, s2, s3, s4, s5, s6} = 11'b00_111_11_00_11;
            timeout = 0;
            inj     = 0;
        end else begin
            logic [10:0] set;
            logic was_injecting, was_timed, pending;
            int   old_age;

            high  = comparator[1];
            rise  = comparator[1] & ~comparator[2];
            asked = request_in[1] & ~request_in[2];
            done  = done_in[1] & ~done_in[2];
            edge_seen = toggled[1] ^ toggled[2];
            leave = mode == TRACK && !high && quiet == QUIET_LENGTH - 1;
            late  = mode == READ && (high || edge_seen) && age <= PRESENT_AT;

            set           = switches();
            was_injecting = injecting;
            was_timed     = timed;
            old_age       = age;
            age           = age + 1;
            pending       = request;
            if (asked) request = 1;

            case (mode)
                OFF:
                    if (awake[1]) enter(WAKE);
                WAKE:
                    if (old_age == WAKE_LENGTH - 1) enter(SETTLE);
                SETTLE:
                    if (old_age == SETTLE_LENGTH - 1) enter(ARMED);
                ARMED:
                    if (rise) begin
                        if (old_age < REJECT_WINDOW) rejected++;
                        enter(old_age < REJECT_WINDOW ? RESET : TRACK);
                        quiet = 0;
                    end else if (old_age == REFRESH_EVERY - 1) begin
                        enter(REFRESH);
                    end else if (pending && !injecting && old_age > INJECT_AT) begin
                        forced_refreshes++;
                        enter(REFRESH);
                    end else if (pending && !injecting && old_age == INJECT_AT) begin
                        injecting = 1;
                        request   = asked;
                        injections++;
                    end
                REFRESH:
                    if (old_age == REFRESH_LENGTH - 1) enter(ARMED);
                TRACK: begin
                    if (leave) begin
                        enter(READ);
                        timed = 0;
                    end else if (old_age == TRACK_LIMIT - 1) begin
                        enter(RESET);
                        timed = 1;
                    end
                    if (high && quiet > 0) quiet_restarts++;
                    quiet = high ? 0 : quiet + 1;
                end
                READ: begin
                    if (late) late_discards++;
                    if (late || (done && old_age >= PRESENT_AT)) enter(RESET);
                end
                RESET: begin
                    if (old_age == INJECT_RETURN) injecting = 0;
                    if (old_age == RESET_LENGTH - 1) enter(SETTLE);
                end
                default: enter(OFF);
            endcase

            {ready, valid, pd, csa_rst, bl, s1, s2, s3, s4, s5, s6} = set;
            timeout = was_timed;
            inj     = was_injecting;

            awake      = {awake[0], 1'b1};
            comparator = {comparator[1:0], peak};
            request_in = {request_in[1:0], test};
            done_in    = {done_in[1:0], read_done};
            toggled    = {toggled[1:0], flipped};
        end
    end

endmodule
