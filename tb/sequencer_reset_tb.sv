// Reset test of the sequencer: no output may be unknown once rst_n or enable has been asserted.
`timescale 1ns / 1ps

// ASSERTED: 0 rst_n first, 1 enable first, 2 both together, 3 rst_n alone, 4 enable alone
// RELEASED: 0 rst_n first, 1 enable first, 2 both together
// CLOCK:    0 stopped low, 1 stopped high, 2 running, 3 unknown until it starts
module reset_case #(
    parameter int ASSERTED = 0,
    parameter int RELEASED = 0,
    parameter int CLOCK    = 0
) (
    output int unknown_outputs,
    output logic finished
);

    localparam real HALF_PERIOD = 31.25;

    logic clk, rst_n, enable, test, read_done, peak;
    logic clock_on;
    wire  ready, valid, timeout, pd, csa_rst, bl, s1, s2, s3, s4, s5, s6, inj;
    wire  [12:0] outputs = {ready, valid, timeout, pd, csa_rst, bl, s1, s2, s3, s4, s5, s6, inj};
    logic [12:0] seen_unknown = '0;
    logic watching = 0;

    kispdh_sequencer dut (
        .clk(clk), .rst_n(rst_n), .enable(enable), .test(test), .read_done(read_done), .peak(peak),
        .ready(ready), .valid(valid), .timeout(timeout), .pd(pd), .csa_rst(csa_rst), .bl(bl),
        .s1(s1), .s2(s2), .s3(s3), .s4(s4), .s5(s5), .s6(s6), .inj(inj)
    );

    // CLOCK
    initial begin
        clock_on = CLOCK == 2;
        clk      = CLOCK == 3 ? 1'bx : CLOCK == 1;
        forever begin
            #(HALF_PERIOD);
            if (clock_on) clk = clk === 1'b1 ? 1'b0 : 1'b1;
        end
    end

    // WATCH
    task automatic look();
        for (int n = 0; n < 13; n++)
            if (outputs[n] === 1'bx || outputs[n] === 1'bz) seen_unknown[n] = 1'b1;
    endtask

    // an output can only turn unknown through a change, so the first look and every change are enough
    always @(outputs or watching) if (watching) look();

    task automatic assert_reset();
        case (ASSERTED)
            0: begin rst_n = 0; #50 enable = 0; end
            1: begin enable = 0; #50 rst_n = 0; end
            2: begin rst_n = 0; enable = 0; end
            3: rst_n = 0;
            default: enable = 0;
        endcase
    endtask

    task automatic release_reset();
        case (ASSERTED)
            3: rst_n = 1;
            4: enable = 1;
            default:
                case (RELEASED)
                    0: begin rst_n = 1; #50 enable = 1; end
                    1: begin enable = 1; #50 rst_n = 1; end
                    default: begin rst_n = 1; enable = 1; end
                endcase
        endcase
    endtask

    // SEQUENCE
    // Power-on with every input unknown, reset in the chosen order with the clock in the chosen condition, run
    // past arming, then the same reset again from the armed state.
    initial begin
        finished = 0;
        rst_n     = ASSERTED == 4 ? 1'b1 : 1'bx;
        enable    = ASSERTED == 3 ? 1'b1 : 1'bx;
        test      = 1'bx;
        read_done = 1'bx;
        peak      = 1'bx;

        #100.3;
        assert_reset();
        #1 watching = 1;
        test      = 0;
        read_done = 0;
        peak      = 0;
        #200;
        release_reset();
        #200;
        clock_on = 1;
        #(2 * HALF_PERIOD * 200);

        if (CLOCK != 2) begin
            clock_on = 0;
            #(4 * HALF_PERIOD);
        end
        #17;
        assert_reset();
        #200;
        release_reset();
        #200;
        clock_on = 1;
        #(2 * HALF_PERIOD * 200);

        unknown_outputs = $countones(seen_unknown);
        if (unknown_outputs > 0)
            $display("unknown outputs after reset (asserted %0d, released %0d, clock %0d): %b", ASSERTED, RELEASED,
                     CLOCK, seen_unknown);
        if (pd !== 1'b0 || s5 !== 1'b0)
            $display("reset case (asserted %0d, released %0d, clock %0d) did not arm after release", ASSERTED,
                     RELEASED, CLOCK);
        finished = 1;
    end

endmodule

module sequencer_reset_tb;

    localparam int CASES = 44;

    int   unknown [CASES];
    logic done [CASES];

    // both signals asserted and released in every order, under every clock condition
    for (genvar asserted = 0; asserted < 3; asserted++) begin : both
        for (genvar released = 0; released < 3; released++) begin : order
            for (genvar clock = 0; clock < 4; clock++) begin : condition
                reset_case #(.ASSERTED(asserted), .RELEASED(released), .CLOCK(clock)) run (
                    .unknown_outputs(unknown[asserted * 12 + released * 4 + clock]),
                    .finished(done[asserted * 12 + released * 4 + clock])
                );
            end
        end
    end

    // one signal alone, the other held high
    for (genvar single = 3; single < 5; single++) begin : alone
        for (genvar clock = 0; clock < 4; clock++) begin : condition
            reset_case #(.ASSERTED(single), .RELEASED(0), .CLOCK(clock)) run (
                .unknown_outputs(unknown[36 + (single - 3) * 4 + clock]),
                .finished(done[36 + (single - 3) * 4 + clock])
            );
        end
    end

    initial begin
        int total, ended;
        #40000;
        total = 0;
        ended = 0;
        for (int n = 0; n < CASES; n++) begin
            if (done[n] === 1'b1) begin
                ended++;
                total += unknown[n];
            end
        end
        $display("reset cases run: %0d of %0d", ended, CASES);
        if (ended != CASES) begin
            $display("reset test did not reach the end of every case");
            $fatal(1);
        end
        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
