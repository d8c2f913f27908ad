// Column model known-answer bench
`timescale 1ns / 1ps

module model_tb;

    localparam int N = 4;
    localparam real POINT_VDD [3]  = '{1.6, 1.8, 1.95};
    localparam real POINT_TEMP [3] = '{-20.0, 25.0, 85.0};

    // The values of tests/cases/model/known.txt and its threshold file
    localparam real SYSTEMATIC [9] = '{-4.0, 3.0, -2.0, 5.0, 1.0, -6.0, 2.0, -3.0, 7.0};
    localparam real SIDE1 [9] = '{1.0, 0.98, 0.96, 0.97, 0.95, 0.93, 0.94, 0.92, 0.9};
    localparam real SIDE2 [9] = '{-0.9, -0.92, -0.94, -0.93, -0.95, -0.97, -0.96, -0.98, -1.0};
    localparam real OTHER [9] = '{0.2, 0.1, 0.0, -0.1, -0.2, -0.3, 0.3, 0.4, 0.5};
    localparam real SHIFTS [N][3] = '{'{0.0, 0.0, 0.0}, '{10.0, 0.0, 0.0}, '{0.0, 10.0, 0.0},
                                      '{20.0, 30.0, -5.0}};

    // 12 stress cycles of 10 ns at an acceleration of 2^26 are 8.053 s,
    // which shift the threshold by 150 mV x (8.053 / 125)^0.45 at F = 1. The
    // age scales with F^(1/0.45), so the shift scales with F.
    localparam int  STRESS_CYCLES = 12;
    localparam real AGED_MV = 43.66809668;

    // Bilinear value of the systematic table at 1.7 V and 0 C
    localparam real BETWEEN_MV = 1.16666667;

    logic         clk = 1'b0;
    logic         saen = 1'b0;
    logic         capture = 1'b0;
    logic         isolate = 1'b0;
    logic         stress = 1'b0;
    logic         rail_on = 1'b0;
    real          vdd = 1.8;
    real          temp = 25.0;
    logic [N-1:0] out;
    int           failures = 0;

    hcipuf_column_model #(.N(N), .PRESCALE(4), .CLOCK_NS(10.0)) dut (.*);

    function automatic real fresh_mv(int e, int p);
        return SYSTEMATIC[p] + SIDE1[p] * SHIFTS[e][0] + SIDE2[p] * SHIFTS[e][1] + OTHER[p] * SHIFTS[e][2];
    endfunction

    task automatic fire();
        saen = 1'b0;
        #5;
        saen = 1'b1;
        #5;
    endtask

    // Compare one element and show how far off it is
    // The factor relates the offset's move from its fresh value to the move
    // expected, so a flipped side or sign shows as -1 and a lost factor as 2.
    task automatic check(int e, real expected, real fresh, string where);
        real seen, factor;
        seen = dut.decided_offset_mv[e];
        if (seen - expected > 1e-6 || expected - seen > 1e-6 || out[e] !== (expected > 0.0)) begin
            if (expected - fresh > 1e-9 || fresh - expected > 1e-9) begin
                factor = (seen - fresh) / (expected - fresh);
                $display("FAIL element %0d %s: offset %.6f mV, bit %b, expected %.6f mV (factor %.3f)",
                         e, where, seen, out[e], expected, factor);
            end else begin
                $display("FAIL element %0d %s: offset %.6f mV, bit %b, expected %.6f mV",
                         e, where, seen, out[e], expected);
            end
            failures++;
        end
    endtask

    always #5 clk = ~clk;

    // Count decisions against a noise sigma of 1 mV
    // Every element sits at +0.5 mV, so each firing gives 1 with a chance of
    // 0.6915, and all four elements agree with a chance of 0.2377 if their
    // draws are independent.
    localparam int  FIRINGS = 4000;
    localparam real ONE_CHANCE = 0.691462;
    localparam real AGREE_CHANCE = 0.237655;

    task automatic check_noise();
        int ones [N];
        int agree;
        real share;
        agree = 0;
        for (int e = 0; e < N; e++) ones[e] = 0;
        for (int i = 0; i < FIRINGS; i++) begin
            fire();
            for (int e = 0; e < N; e++) ones[e] += int'(out[e]);
            if (out == '0 || out == '1) agree++;
        end
        for (int e = 0; e < N; e++) begin
            share = real'(ones[e]) / FIRINGS;
            $display("noise ones %0d = %0d", e, ones[e]);
            if (share < ONE_CHANCE - 0.025 || share > ONE_CHANCE + 0.025) begin
                $display("FAIL element %0d gave 1 in %.4f of %0d firings, expected %.4f",
                         e, share, FIRINGS, ONE_CHANCE);
                failures++;
            end
        end
        share = real'(agree) / FIRINGS;
        if (share < AGREE_CHANCE - 0.03 || share > AGREE_CHANCE + 0.03) begin
            $display("FAIL all elements agreed in %.4f of the firings, expected %.4f", share, AGREE_CHANCE);
            failures++;
        end
    endtask

    // Check the stress drive F(Vds) at known points
    // A slipped sign, slope or cut-off moves at least one of these by far more
    // than the tolerance.
    localparam int  DRIVE_POINTS = 6;
    localparam real DRIVE_VDS [DRIVE_POINTS] = '{2.65, 1.825, 1.0, 0.5, 2.32, 2.9};
    localparam real DRIVE_F [DRIVE_POINTS]   = '{1.0, 0.5, 0.0, 0.0, 0.8, 1.151515152};

    task automatic check_drive();
        real seen;
        for (int i = 0; i < DRIVE_POINTS; i++) begin
            seen = dut.stress_factor(DRIVE_VDS[i]);
            if (seen - DRIVE_F[i] > 1e-6 || DRIVE_F[i] - seen > 1e-6) begin
                $display("FAIL F(%.3f V) = %.6f, expected %.6f", DRIVE_VDS[i], seen, DRIVE_F[i]);
                failures++;
            end
        end
    endtask

    initial begin
        logic held [N];
        real  drive;

        // Read the expected stress drive of the parameter file
        if (!$value$plusargs("expect_f=%f", drive)) drive = 1.0;
        check_drive();
        if (dut.stress_f - drive > 1e-9 || drive - dut.stress_f > 1e-9) begin
            $display("FAIL the file gives F = %.6f, expected %.6f", dut.stress_f, drive);
            failures++;
        end

        // Check the noise draws alone
        if ($test$plusargs("noise")) begin
            check_noise();
            if (failures == 0) $display("model_tb: PASS");
            else $display("model_tb: FAIL, %0d checks", failures);
            $finish;
        end

        // Decide at each of the nine points
        for (int p = 0; p < 9; p++) begin
            vdd = POINT_VDD[p / 3];
            temp = POINT_TEMP[p % 3];
            fire();
            for (int e = 0; e < N; e++)
                check(e, fresh_mv(e, p), fresh_mv(e, p), $sformatf("at %.2f V %.0f C", vdd, temp));
            saen = 1'b0;
            #1;
            if (out !== '0) begin
                $display("FAIL outputs %b while saen is low", out);
                failures++;
            end
        end

        // Decide between points
        vdd = 1.7;
        temp = 0.0;
        fire();
        check(0, BETWEEN_MV, BETWEEN_MV, "at 1.70 V 0 C");

        // Capture at 1.8 V and 25 C
        vdd = 1.8;
        temp = 25.0;
        fire();
        @(negedge clk) capture = 1'b1;
        @(negedge clk) capture = 1'b0;
        for (int e = 0; e < N; e++) begin
            held[e] = (fresh_mv(e, 4) > 0.0);
            if (dut.polarity[e] !== held[e]) begin
                $display("FAIL element %0d captured %b, expected %b", e, dut.polarity[e], held[e]);
                failures++;
            end
        end

        // Hold the latch while capture is low
        vdd = 1.6;
        temp = 85.0;
        fire();
        for (int e = 0; e < N; e++) begin
            if (dut.polarity[e] !== held[e]) begin
                $display("FAIL element %0d latch changed without capture", e);
                failures++;
            end
        end

        // Stress without the rail, then with it
        @(negedge clk) begin
            isolate = 1'b1;
            stress = 1'b1;
        end
        repeat (3) @(negedge clk);
        rail_on = 1'b1;
        repeat (STRESS_CYCLES) @(negedge clk);
        rail_on = 1'b0;
        stress = 1'b0;
        isolate = 1'b0;

        // Check the aged offsets at every point
        for (int p = 0; p < 9; p++) begin
            vdd = POINT_VDD[p / 3];
            temp = POINT_TEMP[p % 3];
            fire();
            for (int e = 0; e < N; e++)
                check(e, fresh_mv(e, p) + (held[e] ? SIDE1[p] : SIDE2[p]) * AGED_MV * drive, fresh_mv(e, p),
                      $sformatf("after stress at %.2f V %.0f C", vdd, temp));
        end

        if (failures == 0) $display("model_tb: PASS");
        else $display("model_tb: FAIL, %0d checks", failures);
        $finish;
    end

endmodule
