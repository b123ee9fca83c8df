// Stimulus that prints the sequencer's pins each cycle for the datasheet's timing diagram.
`timescale 1ns / 1ps

module kispdh_sequencer_timing;

    localparam real PERIOD_NS = 62.5;

    logic clk = 1'b0, rst_n = 1'b1, enable = 1'b1, test = 1'b0, read_done = 1'b0, peak = 1'b0;
    logic ready, valid, timeout, pd, csa_rst, bl, s1, s2, s3, s4, s5, s6, inj;

    kispdh_sequencer dut (.*);

    always #(PERIOD_NS / 2) clk = ~clk;

    // COMPARATOR
    // high from 0.3 us after the charge arrives until the shaper peak at 1 us, as the channel benches show at tt
    task automatic pulse_after(input real delay_ns);
        #(delay_ns + 300.0) peak = 1'b1;
        #700.0 peak = 1'b0;
    endtask

    // MICROCONTROLLER
    // samples for 1.5 us after valid, then answers read_done for two cycles
    always @(posedge valid) begin
        #1500.0 read_done = 1'b1;
        #125.0 read_done = 1'b0;
    end

    always @(negedge clk)
        $display("%0.1f %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %0d", $realtime, enable, test, peak,
                 read_done, pd, csa_rst, bl, s1, s2, s3, s4, s5, s6, inj, ready, valid, timeout, rst_n, dut.state);

    initial begin
        $display("time_ns enable test peak read_done pd csa_rst bl s1 s2 s3 s4 s5 s6 inj ready valid timeout rst_n state");
        // Reset falls after time zero. The comparator's edge catcher sees no clock while reset is held, so in
        // simulation only the falling edge of its asynchronous reset clears it.
        #10.0 rst_n = 1'b0;
        #10.0 enable = 1'b0;
        #80.0 rst_n = 1'b1;
        #200.0 enable = 1'b1;

        // test request during wake, served at the first ARMED state
        #1000.0 test = 1'b1;
        #500.0 test = 1'b0;
        @(posedge inj) pulse_after(0.0);

        // a detector pulse 2 us after the channel is armed again
        @(negedge valid);
        @(posedge ready);
        pulse_after(2000.0);
        @(negedge valid);
        #3000.0 $finish;
    end

endmodule
