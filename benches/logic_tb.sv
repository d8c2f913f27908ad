// Sequencer bench around the column model
`timescale 1ns / 1ps

module logic_tb;

    localparam int  N        = 16;
    localparam int  PRESCALE = 4;
    localparam real CLOCK_NS = 10.0;
    localparam int  LONGEST  = 64 + (16 << PRESCALE);

    // Control vector bits: saen, capture, isolate, stress, rail_on, busy
    localparam logic [5:0] IDLE_CONTROLS     = 6'b000000;
    localparam logic [5:0] ISOLATED_CONTROLS = 6'b001000;
    localparam logic [5:0] EVALUATE_CONTROLS = 6'b100000;

    logic          clk = 1'b0;
    logic          clock_running = 1'b1;
    logic          rst_n = 1'b1;
    logic          power_good = 1'b1;
    logic          start = 1'b0;
    logic          eval = 1'b0;
    logic [3:0]    stress_code = 4'd0;
    logic [N-1:0]  out;
    logic          saen, capture, isolate, stress, rail_on, valid, busy;
    logic [N-1:0]  response;
    real           vdd = 1.8;
    real           temp = 25.0;
    int            failures = 0;
    int            checks = 0;

    hcipuf_sequencer #(.PRESCALE(PRESCALE)) sequencer (
        .clk, .rst_n, .power_good, .start, .eval, .stress_code, .out,
        .saen, .capture, .isolate, .stress, .rail_on, .response, .valid, .busy
    );

    hcipuf_column_model #(.N(N), .PRESCALE(PRESCALE), .CLOCK_NS(CLOCK_NS)) column (
        .clk, .saen, .capture, .isolate, .stress, .rail_on, .vdd, .temp, .out
    );

    // Run the clock in 5 ns halves, and hold it while clock_running is low
    initial forever begin
        #(CLOCK_NS / 2.0);
        if (clock_running) clk = ~clk;
    end

    function automatic logic [5:0] controls();
        return {saen, capture, isolate, stress, rail_on, busy};
    endfunction

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // Watch the rail, stress and response on every rising edge
    // The checks sample 1 ns after the edge, so each sees the edge's new
    // values beside the values that the previous edge left.
    logic [5:0]   last_controls = IDLE_CONTROLS;
    logic [N-1:0] last_response = '0;
    logic [N-1:0] last_out = '0;
    logic         last_valid = 1'b0;
    logic         last_stress = 1'b0;
    bit           response_held_clear = 1'b1;
    bit           in_reset = 1'b0;
    int           monitor_failures = 0;

    always @(posedge clk) begin
        #1;
        if (!in_reset) begin
            bit evaluation_ended, started;
            evaluation_ended = last_controls == EVALUATE_CONTROLS && !saen;
            started = busy && last_controls == IDLE_CONTROLS;

            if (rail_on && !(stress && last_stress)) begin
                monitor_failures++;
                check(1'b0, "rail_on high before stress was high on the previous edge");
            end

            if (started) response_held_clear = 1'b1;

            if (response_held_clear && !evaluation_ended && (response !== '0 || valid !== 1'b0)) begin
                monitor_failures++;
                check(1'b0, $sformatf("response %h valid %b between a start and the next evaluation",
                                      response, valid));
            end

            if (evaluation_ended) begin
                check(valid === 1'b1, "valid high at the end of an evaluation");
                check(response === last_out,
                      $sformatf("response %h loaded, column out was %h", response, last_out));
                response_held_clear = 1'b0;
            end else if (response !== last_response && !(started && response === '0)) begin
                monitor_failures++;
                check(1'b0, $sformatf("response moved from %h to %h outside an evaluation",
                                      last_response, response));
            end else if (valid && !last_valid) begin
                monitor_failures++;
                check(1'b0, "valid rose outside an evaluation");
            end
        end
        last_controls = controls();
        last_response = response;
        last_out      = out;
        last_valid    = valid;
        last_stress   = stress;
    end

    // Record each run of equal controls from a start to idle
    // Lengths are in clock cycles, sampled on falling edges.
    typedef struct {
        logic [5:0] value;
        int         length;
    } run_t;

    run_t         runs [$];
    logic [N-1:0] captured;
    int           capture_cycles;

    task automatic record_sequence();
        int cycles;
        runs.delete();
        capture_cycles = 0;
        cycles = 0;
        while (controls() != IDLE_CONTROLS && cycles < LONGEST) begin
            if (runs.size() > 0 && runs[$].value == controls()) runs[$].length++;
            else runs.push_back('{controls(), 1});
            if (capture) begin
                captured = out;
                capture_cycles++;
            end
            @(negedge clk);
            cycles++;
        end
        check(cycles < LONGEST, "sequence returned to idle");
    endtask

    // Compare the recorded runs with the expected phase order
    task automatic check_phases(input logic [3:0] code, input string label);
        logic [5:0] want_value [8];
        int         want_length [8];
        want_value  = '{6'b100001, 6'b110001, 6'b101001, 6'b101101,
                        6'b101111, 6'b101101, 6'b101001, 6'b100001};
        want_length = '{2, 1, 1, 1, (int'(code) + 1) << PRESCALE, 2, 2, 1};
        check(runs.size() == 8, $sformatf("%s: %0d phases, expected 8", label, runs.size()));
        for (int i = 0; i < 8 && i < runs.size(); i++) begin
            check(runs[i].value == want_value[i] && runs[i].length == want_length[i],
                  $sformatf("%s: phase %0d has controls %b for %0d cycles, expected %b for %0d",
                            label, i, runs[i].value, runs[i].length, want_value[i], want_length[i]));
        end
        check(capture_cycles == 1, $sformatf("%s: capture high for %0d cycles", label, capture_cycles));
    endtask

    // Run one reinforcement from idle
    task automatic reinforce(input logic [3:0] code);
        string label;
        label = $sformatf("reinforcement, code %0d", code);
        $display("logic_tb: %s, %0d stress cycles", label, (code + 1) << PRESCALE);
        stress_code = code;
        @(negedge clk) start = 1'b1;
        @(negedge clk) begin
            start = 1'b0;
            stress_code = ~code;
        end
        record_sequence();
        check_phases(code, label);
        check(response === '0 && valid === 1'b0, $sformatf("%s: response clear after release", label));
    endtask

    // Run one evaluation and return the response
    task automatic evaluate(output logic [N-1:0] result);
        @(negedge clk) eval = 1'b1;
        @(negedge clk) eval = 1'b0;
        check(controls() == EVALUATE_CONTROLS, $sformatf("evaluation controls %b", controls()));
        repeat (2) @(negedge clk);
        check(controls() == IDLE_CONTROLS && valid === 1'b1, "idle and valid after an evaluation");
        result = response;
    endtask

    // Abort the sequence with the clock held, then release
    // Each abort holds the clock low, so the isolated state must come from
    // the asynchronous reset alone.
    task automatic abort(input string phase, input bit by_power_good);
        string label;
        string source;
        if (by_power_good) source = "power_good";
        else source = "rst_n";
        label = $sformatf("%s abort in %s", source, phase);
        #2 clock_running = 1'b0;
        #1 in_reset = 1'b1;
        if (by_power_good) power_good = 1'b0;
        else rst_n = 1'b0;
        #1 check(controls() == ISOLATED_CONTROLS,
                 $sformatf("%s: controls %b without a clock edge", label, controls()));
        check(response === '0 && valid === 1'b0, $sformatf("%s: response cleared", label));
        #20 check(clk === 1'b0 && controls() == ISOLATED_CONTROLS, $sformatf("%s: held without a clock", label));
        clock_running = 1'b1;
        repeat (2) @(negedge clk) check(controls() == ISOLATED_CONTROLS, $sformatf("%s: held in reset", label));
        rst_n = 1'b1;
        power_good = 1'b1;
        in_reset = 1'b0;
        last_controls = controls();
        response_held_clear = 1'b1;
        for (int edge_count = 1; edge_count <= 3; edge_count++) begin
            @(negedge clk);
            check(controls() == (edge_count < 3 ? ISOLATED_CONTROLS : IDLE_CONTROLS),
                  $sformatf("%s: controls %b %0d edges after release", label, controls(), edge_count));
        end
        repeat (8) @(negedge clk) check(controls() == IDLE_CONTROLS, $sformatf("%s: stays idle", label));
    endtask

    // Reach one phase of a reinforcement, or an evaluation, and abort there
    task automatic abort_in(input string phase, input logic [5:0] phase_controls, input int cycles,
                            input bit evaluation, input bit by_power_good);
        stress_code = 4'd1;
        if (cycles >= 0) begin
            @(negedge clk) if (evaluation) eval = 1'b1; else start = 1'b1;
            @(negedge clk) begin
                eval = 1'b0;
                start = 1'b0;
            end
            repeat (cycles) @(negedge clk);
        end else begin
            repeat (4) @(negedge clk);
        end
        check(controls() == phase_controls,
              $sformatf("controls %b before the abort in %s, expected %b", controls(), phase, phase_controls));
        abort(phase, by_power_good);
    endtask

    logic [N-1:0] result;
    logic [3:0]   codes [4] = '{4'd11, 4'd0, 4'd3, 4'd15};

    initial begin
        $display("logic_tb: N = %0d, PRESCALE = %0d, clock %0.1f ns", N, PRESCALE, CLOCK_NS);

        // Reset from power-up
        #0.1 rst_n = 1'b0;
        in_reset = 1'b1;
        #1 check(controls() == ISOLATED_CONTROLS, $sformatf("power-up reset controls %b", controls()));
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        in_reset = 1'b0;
        repeat (4) @(negedge clk);
        check(controls() == IDLE_CONTROLS && response === '0 && valid === 1'b0, "idle after power-up");

        $display("logic_tb: evaluation before reinforcement");
        evaluate(result);
        $display("logic_tb: response %h", result);

        // Reinforce, then read the captured polarities back
        for (int pass = 0; pass < 4; pass++) begin
            reinforce(codes[pass]);
            $display("logic_tb: captured polarities %h", captured);
            check(pass == 0 || captured === result,
                  $sformatf("captured %h after a reinforcement that read %h", captured, result));
            for (int read = 0; read < 3; read++) begin
                evaluate(result);
                check(result === captured,
                      $sformatf("response %h after reinforcement, captured %h", result, captured));
            end
        end
        check(captured != '0 && captured != '1, $sformatf("captured polarities %h hold both values", captured));

        $display("logic_tb: start held high runs once, evaluation ignored while busy");
        stress_code = 4'd0;
        @(negedge clk) start = 1'b1;
        repeat (4) @(negedge clk);
        eval = 1'b1;
        @(negedge clk) eval = 1'b0;
        repeat ((1 << PRESCALE) + 20) @(negedge clk);
        check(controls() == IDLE_CONTROLS && response === '0 && valid === 1'b0,
              "idle with no response after one run with start held");
        start = 1'b0;

        // Abort in every phase, by each reset source
        for (int source = 0; source < 2; source++) begin
            if (source == 0) $display("logic_tb: aborts by rst_n");
            else $display("logic_tb: aborts by power_good");
            abort_in("idle", 6'b000000, -1, 1'b0, source == 1);
            abort_in("evaluation", 6'b100000, 0, 1'b1, source == 1);
            abort_in("fire", 6'b100001, 0, 1'b0, source == 1);
            abort_in("capture", 6'b110001, 2, 1'b0, source == 1);
            abort_in("isolate", 6'b101001, 3, 1'b0, source == 1);
            abort_in("select", 6'b101101, 4, 1'b0, source == 1);
            abort_in("stress", 6'b101111, 20, 1'b0, source == 1);
            abort_in("drain", 6'b101101, 5 + (2 << PRESCALE), 1'b0, source == 1);
            abort_in("discharge", 6'b101001, 7 + (2 << PRESCALE), 1'b0, source == 1);
            abort_in("release", 6'b100001, 9 + (2 << PRESCALE), 1'b0, source == 1);
        end

        $display("logic_tb: reinforcement and evaluation after the aborts");
        reinforce(4'd2);
        evaluate(result);
        check(result === captured, $sformatf("response %h after the aborts, captured %h", result, captured));

        $display("logic_tb: %0d checks, %0d failures found by the edge monitor", checks, monitor_failures);
        $display("logic_tb: failures = %0d", failures);
        $finish;
    end

endmodule
