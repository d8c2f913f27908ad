// Column model error-rate harness
`timescale 1ns / 1ps

module hcipuf_model_harness #(
    parameter int N           = 1600,
    parameter int EVALUATIONS = 100
);

    localparam int  PRESCALE = 4;
    localparam real CLOCK_NS = 10.0;
    localparam int  POINTS   = 9;
    localparam int  NOMINAL  = 4;
    localparam int  CYCLE_LIMIT = 10000000;

    // Supply-major order of the nine points, as in the parameter file
    localparam real POINT_VDD [3]  = '{1.6, 1.8, 1.95};
    localparam real POINT_TEMP [3] = '{-20.0, 25.0, 85.0};

    logic         clk = 1'b0;
    logic         rst_n = 1'b0;
    logic         start = 1'b0;
    logic         eval = 1'b0;
    logic         saen, capture, isolate, stress, rail_on, valid, busy;
    logic [15:0]  response;
    logic [N-1:0] column_out;
    real          vdd = 1.8;
    real          temp = 25.0;
    int           cycles = 0;

    logic [N-1:0] results [POINTS][EVALUATIONS];
    real          lowest_offset_mv [POINTS];

    hcipuf_sequencer #(.PRESCALE(PRESCALE)) sequencer (
        .clk, .rst_n, .power_good(1'b1), .start, .eval, .stress_code(4'd11),
        .out(column_out[15:0]), .saen, .capture, .isolate, .stress, .rail_on,
        .response, .valid, .busy
    );

    hcipuf_column_model #(.N(N), .PRESCALE(PRESCALE), .CLOCK_NS(CLOCK_NS)) column (
        .clk, .saen, .capture, .isolate, .stress, .rail_on, .vdd, .temp,
        .out(column_out)
    );

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // Stop a run that hangs
    always @(posedge clk) begin
        cycles <= cycles + 1;
        if (cycles > CYCLE_LIMIT) $fatal(1, "harness: no progress after %0d cycles", CYCLE_LIMIT);
    end

    // Evaluate once through the sequencer
    // The whole column is read while saen is high, and its first 16 bits must
    // equal what the sequencer loads into its response register.
    task automatic evaluate(output logic [N-1:0] bits);
        @(negedge clk) eval = 1'b1;
        @(posedge saen);
        @(negedge clk);
        eval = 1'b0;
        bits = column_out;
        @(posedge valid);
        @(negedge clk);
        if (response !== bits[15:0])
            $fatal(1, "harness: response %h differs from the column's first bits %h", response, bits[15:0]);
    endtask

    task automatic reinforce();
        @(negedge clk) start = 1'b1;
        @(posedge busy);
        @(negedge clk) start = 1'b0;
        @(negedge busy);
        @(negedge clk);
    endtask

    function automatic real offset_sigma_mv();
        real sum, squares, mean;
        sum = 0.0;
        for (int e = 0; e < N; e++) sum += column.decided_offset_mv[e];
        mean = sum / N;
        squares = 0.0;
        for (int e = 0; e < N; e++) squares += (column.decided_offset_mv[e] - mean) ** 2;
        return $sqrt(squares / (N - 1));
    endfunction

    initial begin : run
        logic [N-1:0] bits, golden;
        int           order [POINTS];
        int           worst [POINTS];
        int           ones, errors, figure, figure_point;
        real          sigma_mv, lowest, ratio;
        string        point_order, text;
        bit           unreinforced, golden_only;
        int           points;

        // Read the run options
        // A golden-only run reinforces and evaluates at 1.8 V and 25 C alone,
        // which is all that another chip of the bit balance needs.
        unreinforced = $test$plusargs("unreinforced");
        golden_only = $test$plusargs("golden_only");
        if (golden_only && unreinforced) $fatal(1, "harness: golden_only and unreinforced exclude each other");
        if (!$value$plusargs("point_order=%s", point_order)) point_order = "forward";
        if (point_order != "forward" && point_order != "reverse")
            $fatal(1, "harness: point_order must be forward or reverse, not %s", point_order);
        for (int p = 0; p < POINTS; p++) order[p] = (point_order == "reverse") ? POINTS - 1 - p : p;
        points = POINTS;
        if (golden_only) begin
            order[0] = NOMINAL;
            points = 1;
        end

        // Release reset
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (6) @(negedge clk);

        // Print the offsets of one point and stop
        if ($test$plusargs("offsets_only")) begin
            if (!$value$plusargs("offsets_vdd=%f", vdd) || !$value$plusargs("offsets_temp=%f", temp))
                $fatal(1, "harness: offsets_only needs +offsets_vdd=V and +offsets_temp=C");
            evaluate(bits);
            for (int e = 0; e < N; e++) $display("offset %0d = %.6f", e, column.decided_offset_mv[e]);
            $finish;
        end

        // Record the pre-stress spread at 1.8 V and 25 C
        vdd = POINT_VDD[1];
        temp = POINT_TEMP[1];
        evaluate(bits);
        sigma_mv = offset_sigma_mv();
        $display("presigma_mv = %.4f", sigma_mv);

        // Reinforce with code 11
        if (!unreinforced) begin
            $display("harness: reinforcing %0d elements", N);
            reinforce();
            $display("stress_s = %.3f", column.stress_time_s[0]);
            $display("stress_f = %.6f", column.stress_f);
            $display("stress_shift_mv = %.4f", column.aging_shift_mv(column.age_s[0][0] + column.age_s[0][1]));
        end

        // Evaluate at each point
        for (int n = 0; n < points; n++) begin
            int p;
            p = order[n];
            vdd = POINT_VDD[p / 3];
            temp = POINT_TEMP[p % 3];
            lowest = 1.0e30;
            for (int i = 0; i < EVALUATIONS; i++) begin
                evaluate(bits);
                results[p][i] = bits;
                if (i == 0) begin
                    for (int e = 0; e < N; e++) begin
                        real size;
                        size = (column.decided_offset_mv[e] < 0.0) ? -column.decided_offset_mv[e] :
                               column.decided_offset_mv[e];
                        if (size < lowest) lowest = size;
                    end
                end
            end
            lowest_offset_mv[p] = lowest;
            $display("harness: %0d evaluations at %.2f V, %.0f C", EVALUATIONS, vdd, temp);
        end

        // Form the golden response by majority at 1.8 V and 25 C
        // A tie of the even count goes to 0.
        for (int e = 0; e < N; e++) begin
            ones = 0;
            for (int i = 0; i < EVALUATIONS; i++) ones += int'(results[NOMINAL][i][e]);
            golden[e] = (2 * ones > EVALUATIONS);
        end
        text = "";
        for (int e = 0; e < N; e++) text = {text, golden[e] ? "1" : "0"};
        $display("golden_bits: %s", text);
        $display("golden_ones = %0d", $countones(golden));
        if (golden_only) begin
            $finish;
            disable run;
        end

        // Take the worst evaluation of each point, then the worst point
        figure = -1;
        figure_point = -1;
        for (int n = 0; n < POINTS; n++) begin
            int p;
            p = order[n];
            worst[p] = 0;
            for (int i = 0; i < EVALUATIONS; i++) begin
                errors = $countones(results[p][i] ^ golden);
                if (errors > worst[p]) worst[p] = errors;
            end
            $display("point %.2f V %.0f C: worst %0d of %0d bits, smallest offset %.3f mV",
                     POINT_VDD[p / 3], POINT_TEMP[p % 3], worst[p], N, lowest_offset_mv[p]);
            if (worst[p] > figure) begin
                figure = worst[p];
                figure_point = p;
            end
        end

        // Report
        lowest = lowest_offset_mv[0];
        for (int p = 1; p < POINTS; p++) if (lowest_offset_mv[p] < lowest) lowest = lowest_offset_mv[p];
        ratio = lowest / sigma_mv;
        $display("worst_errors = %0d", figure);
        $display("worst_vdd = %.2f", POINT_VDD[figure_point / 3]);
        $display("worst_temp = %.0f", POINT_TEMP[figure_point % 3]);
        $display("min_offset_mv = %.4f", lowest);
        $display("min_offset_over_sigma = %.4f", ratio);
        $display("error_rate_pct = %.6f", 100.0 * figure / N);
        $finish;
    end

endmodule
