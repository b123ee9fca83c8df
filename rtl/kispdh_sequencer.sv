// Sequencer of the kispdh channel: wake, arm, write, read, reset, refresh, test injection and time-out.
`timescale 1ns / 1ps

module kispdh_sequencer #(
    parameter int WAKE_CYCLES     = 48,
    parameter int SETTLE_CYCLES   = 64,
    parameter int BASELINE_CYCLE  = 16,    // baseline switch opens this many cycles into SETTLE
    parameter int REJECT_CYCLES   = 8,     // a rise this soon after S5 opens is discarded
    parameter int INJECT_CYCLE    = 12,    // test step, after the rejection window
    parameter int REFRESH_CYCLES  = 1024,
    parameter int REFRESH_HOLD    = 2,
    parameter int QUIET_CYCLES    = 4,
    parameter int TIMEOUT_CYCLES  = 256,
    parameter int RESET_CYCLES    = 32,
    parameter int INJECT_RETURN   = 8      // injector back to vss while the resets are closed
) (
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
    output logic inj
);

    typedef enum logic [2:0] {
        OFF, WAKE, SETTLE, ARMED, REFRESH, TRACK, READ, RESET
    } state_t;

    state_t state;
    logic [9:0] count;
    logic [2:0] quiet;
    logic test_pending, inj_active, timed_out;
    logic to_read, late_rise;

    // ASYNCHRONOUS POWER-DOWN
    // enable low forces OFF with no clock; its release is synchronised
    logic arst_n;
    logic [1:0] run_sync;
    assign arst_n = rst_n & enable;

    always_ff @(posedge clk or negedge arst_n)
        if (!arst_n) run_sync <= 2'b00;
        else         run_sync <= {run_sync[0], 1'b1};

    // INPUT SYNCHRONISERS
    logic [2:0] peak_sync, test_sync, done_sync;

    always_ff @(posedge clk or negedge arst_n)
        if (!arst_n) begin
            peak_sync <= '0;
            test_sync <= '0;
            done_sync <= '0;
        end else begin
            peak_sync <= {peak_sync[1:0], peak};
            test_sync <= {test_sync[1:0], test};
            done_sync <= {done_sync[1:0], read_done};
        end

    logic peak_high, peak_rise, test_rise, done_rise;
    assign peak_high = peak_sync[1];
    assign peak_rise = peak_sync[1] & ~peak_sync[2];
    assign test_rise = test_sync[1] & ~test_sync[2];
    assign done_rise = done_sync[1] & ~done_sync[2];

    // COMPARATOR EDGE CATCHER
    // A pile-up that starts charging the hold less than a cycle before S5 closes gives a comparator pulse that can
    // end between two clock edges, so the synchroniser above never sees it. Each rising edge of the comparator
    // toggles this flip-flop, and READ takes a change of the synchronised toggle as a late rise.
    logic       peak_toggle;
    logic [2:0] toggle_sync;
    logic       peak_edge;

    always_ff @(posedge peak or negedge arst_n)
        if (!arst_n) peak_toggle <= 1'b0;
        else         peak_toggle <= ~peak_toggle;

    always_ff @(posedge clk or negedge arst_n)
        if (!arst_n) toggle_sync <= '0;
        else         toggle_sync <= {toggle_sync[1:0], peak_toggle};

    assign peak_edge = toggle_sync[1] ^ toggle_sync[2];

    // READ TIMING
    // S2 opens and S5 closes on the edge that enters READ, S1 opens one cycle later and S3 one after that.
    // valid waits until every comparator rise from before S5 closed has come through the synchroniser.
    localparam int READ_FOLLOW  = 1;   // S3 closes
    localparam int READ_PRESENT = 3;   // S4 closes and valid rises, unless the comparator rose

    // A pulse that piles up on the one being read charges the hold until S5 closes. Its comparator rise may
    // reach peak_high only after READ has begun, and such a capture is discarded.
    assign to_read   = state == TRACK && !peak_high && quiet == QUIET_CYCLES - 1;
    assign late_rise = state == READ && (peak_high || peak_edge) && count <= READ_PRESENT;

    // STATE
    always_ff @(posedge clk or negedge arst_n)
        if (!arst_n) begin
            state        <= OFF;
            count        <= '0;
            quiet        <= '0;
            test_pending <= 1'b0;
            inj_active   <= 1'b0;
            timed_out    <= 1'b0;
        end else begin
            count <= count + 1'b1;
            if (test_rise) test_pending <= 1'b1;

            case (state)
                OFF:
                    if (run_sync[1]) begin
                        state <= WAKE;
                        count <= '0;
                    end

                WAKE:
                    if (count == WAKE_CYCLES - 1) begin
                        state <= SETTLE;
                        count <= '0;
                    end

                SETTLE:
                    if (count == SETTLE_CYCLES - 1) begin
                        state <= ARMED;
                        count <= '0;
                    end

                ARMED: begin
                    if (peak_rise) begin
                        if (count < REJECT_CYCLES) state <= RESET;
                        else                       state <= TRACK;
                        count <= '0;
                        quiet <= '0;
                    end else if (count == REFRESH_CYCLES - 1 ||
                                 (test_pending && !inj_active && count > INJECT_CYCLE)) begin
                        // a late test request takes a refresh so that its step lands after the window
                        state <= REFRESH;
                        count <= '0;
                    end else if (count == INJECT_CYCLE && test_pending && !inj_active) begin
                        inj_active   <= 1'b1;
                        test_pending <= test_rise;
                    end
                end

                REFRESH:
                    if (count == REFRESH_HOLD - 1) begin
                        state <= ARMED;
                        count <= '0;
                    end

                TRACK: begin
                    quiet <= peak_high ? '0 : quiet + 1'b1;
                    if (!peak_high && quiet == QUIET_CYCLES - 1) begin
                        state     <= READ;
                        count     <= '0;
                        timed_out <= 1'b0;
                    end else if (count == TIMEOUT_CYCLES - 1) begin
                        state     <= RESET;
                        count     <= '0;
                        timed_out <= 1'b1;
                    end
                end

                READ:
                    if (late_rise || (done_rise && count >= READ_PRESENT)) begin
                        state <= RESET;
                        count <= '0;
                    end else if (count > READ_PRESENT) begin
                        count <= READ_PRESENT + 1;
                    end

                RESET: begin
                    if (count == INJECT_RETURN) inj_active <= 1'b0;
                    if (count == RESET_CYCLES - 1) begin
                        state <= SETTLE;
                        count <= '0;
                    end
                end

                default: begin
                    state <= OFF;
                    count <= '0;
                end
            endcase
        end

    // SWITCH SETS
    // decoded from the state, then registered so that no switch sees a decode glitch
    typedef struct packed {
        logic ready, valid, pd, csa_rst, bl, s1, s2, s3, s4, s5, s6;
    } switches_t;

    // ready valid | pd csa_rst bl | s1 s2 | s3 s4 | s5 s6
    localparam switches_t PARKED = 11'b00_111_11_00_11;

    switches_t decoded, held;

    always_comb begin
        decoded = PARKED;
        case (state)
            OFF: ;

            WAKE:
                decoded.pd = 1'b0;

            SETTLE: begin
                decoded.pd      = 1'b0;
                decoded.csa_rst = 1'b0;
                decoded.bl      = count < BASELINE_CYCLE;
            end

            ARMED, REFRESH, TRACK: begin
                decoded.pd      = 1'b0;
                decoded.csa_rst = 1'b0;
                decoded.bl      = 1'b0;
                decoded.ready   = 1'b1;
                decoded.s5      = state == REFRESH || to_read;
                decoded.s6      = state == REFRESH || (state == ARMED && count == 0);
                decoded.s2      = !to_read;
            end

            READ: begin
                decoded.pd      = 1'b0;
                decoded.csa_rst = 1'b0;
                decoded.bl      = 1'b0;
                decoded.s2      = 1'b0;
                decoded.s5      = 1'b1;
                decoded.s6      = 1'b0;
                decoded.s1      = 1'b0;
                decoded.s3      = count >= READ_FOLLOW;
                decoded.s4      = count >= READ_PRESENT && !late_rise;
                decoded.valid   = count >= READ_PRESENT && !late_rise;
            end

            RESET: begin
                decoded.pd      = 1'b0;
                decoded.csa_rst = count >= 1;
                decoded.bl      = count >= 1;
                decoded.s2      = count >= 1;
                decoded.s6      = count >= 1;
            end

            default: ;
        endcase
    end

    always_ff @(posedge clk or negedge arst_n)
        if (!arst_n) begin
            held    <= PARKED;
            timeout <= 1'b0;
            inj     <= 1'b0;
        end else begin
            held    <= decoded;
            timeout <= timed_out;
            inj     <= inj_active;
        end

    assign {ready, valid, pd, csa_rst, bl, s1, s2, s3, s4, s5, s6} = held;

endmodule
