// Sequencer self-check
`timescale 1ns / 1ps

module sequencer_tb;

    localparam int PRESCALE = 4;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        power_good = 1'b1;
    logic        start = 1'b0;
    logic        eval = 1'b0;
    logic [3:0]  stress_code = 4'd11;
    logic [15:0] out = 16'h0000;
    logic        saen, capture, isolate, stress, rail_on, valid, busy;
    logic [15:0] response;
    int          failures = 0;

    hcipuf_sequencer #(.PRESCALE(PRESCALE)) dut (.*);

    always #5 clk = ~clk;

    // Compare the controls after a clock edge settles
    task automatic expect_controls(input logic [5:0] want, input string step);
        logic [5:0] seen;
        seen = {saen, capture, isolate, stress, rail_on, busy};
        if (seen !== want) begin
            $display("FAIL %s: saen capture isolate stress rail_on busy = %b, expected %b",
                     step, seen, want);
            failures++;
        end
    endtask

    task automatic check(input logic condition, input string what);
        if (condition !== 1'b1) begin
            $display("FAIL %s", what);
            failures++;
        end
    endtask

    // Walk one reinforcement cycle by cycle
    task automatic reinforce(input logic [3:0] code);
        int length;
        length = (code + 1) << PRESCALE;
        stress_code = code;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        check(response === 16'h0000 && valid === 1'b0, "response cleared at start");
        expect_controls(6'b100001, "fire 1");
        @(negedge clk) expect_controls(6'b100001, "fire 2");
        @(negedge clk) expect_controls(6'b110001, "capture");
        @(negedge clk) expect_controls(6'b101001, "isolate");
        @(negedge clk) expect_controls(6'b101101, "select");
        for (int i = 0; i < length; i++) begin
            @(negedge clk) expect_controls(6'b101111, $sformatf("stress cycle %0d", i));
        end
        @(negedge clk) expect_controls(6'b101101, "drain 1");
        @(negedge clk) expect_controls(6'b101101, "drain 2");
        @(negedge clk) expect_controls(6'b101001, "discharge 1");
        @(negedge clk) expect_controls(6'b101001, "discharge 2");
        @(negedge clk) expect_controls(6'b100001, "release");
        @(negedge clk) expect_controls(6'b000000, "idle");
        check(response === 16'h0000 && valid === 1'b0, "response held at zero after release");
    endtask

    // Run one evaluation and check the loaded response
    task automatic evaluate(input logic [15:0] pattern);
        @(negedge clk) begin
            eval = 1'b1;
            out = ~pattern;
        end
        @(negedge clk) begin
            eval = 1'b0;
            expect_controls(6'b100000, "evaluate 1");
            check(valid === 1'b0, "valid low during an evaluation");
            out = pattern;
        end
        @(negedge clk) expect_controls(6'b100000, "evaluate 2");
        @(negedge clk) begin
            expect_controls(6'b000000, "after evaluation");
            check(valid === 1'b1, "valid after an evaluation");
            check(response === pattern, $sformatf("response %h, expected %h", response, pattern));
            out = ~pattern;
        end
        @(negedge clk) check(response === pattern, "response held");
    endtask

    // Flag rail_on without stress one cycle earlier
    logic stress_before = 1'b0;
    always @(posedge clk) begin
        if (rail_on && !stress_before) begin
            $display("FAIL rail_on high before stress selected a side at %0t", $time);
            failures++;
        end
        stress_before <= stress;
    end

    initial begin
        $display("sequencer_tb: reset values");
        #0.1 rst_n = 1'b0;
        #1 expect_controls(6'b001000, "reset, no clock");
        check(response === 16'h0000 && valid === 1'b0, "response and valid reset");
        repeat (3) @(negedge clk);
        expect_controls(6'b001000, "held in reset");

        $display("sequencer_tb: release from reset");
        rst_n = 1'b1;
        @(negedge clk) expect_controls(6'b001000, "release, edge 1");
        @(negedge clk) expect_controls(6'b001000, "release, edge 2");
        @(negedge clk) expect_controls(6'b000000, "release, edge 3");

        $display("sequencer_tb: evaluation");
        evaluate(16'hA5C3);

        $display("sequencer_tb: reinforcement, code 11");
        reinforce(4'd11);
        evaluate(16'h3C5A);

        $display("sequencer_tb: reinforcement, code 0");
        reinforce(4'd0);

        $display("sequencer_tb: start held high runs once");
        @(negedge clk) start = 1'b1;
        repeat (40) @(negedge clk);
        check(busy === 1'b0 && saen === 1'b0, "idle after one run with start held");
        start = 1'b0;

        $display("sequencer_tb: evaluation ignored while busy");
        stress_code = 4'd0;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (3) @(negedge clk);
        eval = 1'b1;
        @(negedge clk) eval = 1'b0;
        repeat (40) @(negedge clk);
        check(valid === 1'b0 && response === 16'h0000, "no response from an evaluation during a run");

        $display("sequencer_tb: reset during stress");
        stress_code = 4'd11;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (20) @(negedge clk);
        check(rail_on === 1'b1, "in stress before the abort");
        #2 rst_n = 1'b0;
        #1 expect_controls(6'b001000, "abort, no clock");
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        check(isolate === 1'b1, "isolated two cycles after release");
        @(negedge clk) expect_controls(6'b000000, "idle after the abort");

        $display("sequencer_tb: VDD lost during stress, rst_n held high");
        stress_code = 4'd11;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (20) @(negedge clk);
        check(rail_on === 1'b1, "in stress before the VDD loss");
        #2 power_good = 1'b0;
        #1 expect_controls(6'b001000, "VDD loss, no clock");
        check(response === 16'h0000 && valid === 1'b0, "response and valid reset by the VDD loss");
        repeat (3) @(negedge clk);
        expect_controls(6'b001000, "held while VDD is low");
        power_good = 1'b1;
        @(negedge clk) expect_controls(6'b001000, "VDD back, edge 1");
        @(negedge clk) expect_controls(6'b001000, "VDD back, edge 2");
        @(negedge clk) expect_controls(6'b000000, "idle after the VDD loss");
        repeat (40) @(negedge clk) begin
            check(rail_on === 1'b0 && stress === 1'b0 && saen === 1'b0, "no stress resumes after the VDD loss");
        end

        $display("sequencer_tb: reinforcement after the VDD loss starts with a fresh fire");
        reinforce(4'd0);

        $display("sequencer_tb: short VDD dip releases through the synchroniser");
        @(negedge clk) #1 power_good = 1'b0;
        #1 expect_controls(6'b001000, "dip, no clock");
        #1 power_good = 1'b1;
        @(negedge clk) expect_controls(6'b001000, "after the dip, edge 1");
        @(negedge clk) expect_controls(6'b001000, "after the dip, edge 2");
        @(negedge clk) expect_controls(6'b000000, "idle after the dip");

        if (failures == 0) $display("sequencer_tb: PASS");
        else $display("sequencer_tb: FAIL, %0d failures", failures);
        $finish;
    end

endmodule
