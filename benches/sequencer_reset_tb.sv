// Sequencer outputs after reset
`timescale 1ns / 1ps

// One sequencer with its own reset timing
// Every input starts unknown, so each case begins from the state that the
// flops have at power-up in Icarus.
module sequencer_reset_case #(
    parameter string NAME           = "",
    parameter real   RESET_AT       = 1.0,
    parameter real   RESET_WIDTH    = 30.0,
    parameter real   CLOCK_STARTS   = 0.0,
    parameter bit    BY_POWER_GOOD  = 1'b0
) ();

    logic        clk;
    logic        rst_n;
    logic        power_good;
    logic        start;
    logic        eval;
    logic [3:0]  stress_code;
    logic [15:0] out;
    logic        saen, capture, isolate, stress, rail_on, valid, busy;
    logic [15:0] response;
    int          unknowns = 0;
    int          samples = 0;

    hcipuf_sequencer #(.PRESCALE(4)) sequencer (.*);

    // Count output bits that are x or z
    task automatic sample(input string when);
        logic [22:0] outputs;
        int          found;
        outputs = {saen, capture, isolate, stress, rail_on, valid, busy, response};
        found = 0;
        for (int bit_index = 0; bit_index < 23; bit_index++) begin
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) found++;
        end
        samples++;
        if (found > 0) begin
            unknowns += found;
            $display("  %s: %0d unknown output bits %s at %0.1f ns", NAME, found, when, $realtime);
        end
    endtask

    // Start the clock, low first, at its own time
    initial begin
        #(CLOCK_STARTS) clk = 1'b0;
        forever #5 clk = ~clk;
    end

    // Drive the reset source, then known inputs after release
    initial begin
        if (BY_POWER_GOOD) rst_n = 1'b1;
        else power_good = 1'b1;
        #(RESET_AT);
        if (BY_POWER_GOOD) power_good = 1'b0;
        else rst_n = 1'b0;
        #0.5 sample("0.5 ns into reset");
        #(RESET_WIDTH - 0.5) sample("at release");
        {start, eval, stress_code, out} = '0;
        rst_n = 1'b1;
        power_good = 1'b1;
        #0.5 sample("0.5 ns after release");
        repeat (40) @(negedge clk) sample("after release");
    end

    // Sample after every falling edge while in reset
    // A clock that starts at time zero falls in the same step as the reset,
    // so each sample waits 0.1 ns for the reset to reach the flops.
    always @(negedge clk) #0.1 if (rst_n === 1'b0 || power_good === 1'b0) sample("in reset");

endmodule

module sequencer_reset_tb;

    // Reset asserted at time zero, before any clock
    sequencer_reset_case #(.NAME("at time zero"), .RESET_AT(0.0), .RESET_WIDTH(30.0)) at_zero ();

    // Before the first clock edge
    sequencer_reset_case #(.NAME("before the first edge"), .RESET_AT(1.0), .RESET_WIDTH(30.0)) before_edge ();

    // Clock held until well after release
    sequencer_reset_case #(.NAME("no clock"), .RESET_AT(2.0), .RESET_WIDTH(20.0), .CLOCK_STARTS(60.0)) no_clock ();

    // On a rising edge, 0.1 ns after one, and 0.1 ns before one
    sequencer_reset_case #(.NAME("on a rising edge"), .RESET_AT(15.0), .RESET_WIDTH(20.0)) on_edge ();
    sequencer_reset_case #(.NAME("after a rising edge"), .RESET_AT(25.1), .RESET_WIDTH(20.0)) after_edge ();
    sequencer_reset_case #(.NAME("before a rising edge"), .RESET_AT(34.9), .RESET_WIDTH(20.0)) before_a_edge ();

    // A pulse shorter than a clock phase, between edges
    sequencer_reset_case #(.NAME("short pulse"), .RESET_AT(12.0), .RESET_WIDTH(1.0)) short_pulse ();

    // Release on a rising edge
    sequencer_reset_case #(.NAME("released on an edge"), .RESET_AT(3.0), .RESET_WIDTH(22.0)) release_edge ();

    // VDD sense low with rst_n high, from power-up and between edges
    sequencer_reset_case #(.NAME("power_good at zero"), .RESET_AT(0.0), .RESET_WIDTH(30.0), .BY_POWER_GOOD(1'b1)) power_zero ();
    sequencer_reset_case #(.NAME("power_good pulse"), .RESET_AT(17.0), .RESET_WIDTH(2.0), .BY_POWER_GOOD(1'b1)) power_pulse ();

    int unknowns;
    int samples;

    initial begin
        $display("reset_tb: ten reset timings from an unknown start");
        #600;
        unknowns = at_zero.unknowns + before_edge.unknowns + no_clock.unknowns + on_edge.unknowns
                 + after_edge.unknowns + before_a_edge.unknowns + short_pulse.unknowns
                 + release_edge.unknowns + power_zero.unknowns + power_pulse.unknowns;
        samples = at_zero.samples + before_edge.samples + no_clock.samples + on_edge.samples
                + after_edge.samples + before_a_edge.samples + short_pulse.samples
                + release_edge.samples + power_zero.samples + power_pulse.samples;
        $display("reset_tb: %0d samples of 23 output bits", samples);
        $display("reset_tb: unknowns = %0d", unknowns);
        $finish;
    end

endmodule
