// test_seq and stage model testbench

`timescale 1ns / 1ps

module test_seq_tb;

    localparam real Vref = 0.5;
    localparam real Tolerance = 1e-6;
    localparam int SyncPeriods = 2;
    localparam int WaitPeriods = 32;
    localparam int Conversions = 2;
    localparam int HoldPeriods = 20;
    localparam int StepPeriods = 1;
    localparam int Codes = 7;
    localparam int StartPeriods = 4;
    localparam int DonePeriods = 30;
    localparam int TimeoutPeriods = 400;
    localparam int Episodes = 9;

    logic PH1 = 1'b0;
    logic PH1E = 1'b0;
    logic PH2 = 1'b0;
    logic EN = 1'b0;
    logic TEST = 1'b0;
    logic HOLD;
    logic [6:1] F;
    real vin = 0.0;
    real vref = Vref;
    real res;
    logic [2:0] stage_code;
    logic [9:0] code;

    int failures = 0;
    int seed;

    // Seed 0 starts from power-up, the others from scrambled registers
    int seeds[Episodes] = '{0, 7919, 104729, 1299709, 15485863, 179424673, 982451653,
                            32452843, 49979687};

    // Sequence state, counted while armed
    bit armed = 1'b0;
    bit edges_armed = 1'b0;
    bit first_change_seen;
    int rises;
    int holds;
    int held_periods;
    real held_residue;
    bit held_residue_seen;
    int release_rise;
    int step_rises;
    bit step_due;
    bit hold_due;

    // Bench clocks: PH1 0 to 47 ns, PH1E 0 to 46 ns, PH2 50 to 97 ns
    always begin
        PH1 = 1'b1;
        PH1E = 1'b1;
        #46 PH1E = 1'b0;
        #1 PH1 = 1'b0;
        #3 PH2 = 1'b1;
        #47 PH2 = 1'b0;
        #3;
    end

    test_seq dut (
        .PH2 (PH2),
        .EN  (EN),
        .TEST(TEST),
        .HOLD(HOLD),
        .F   (F)
    );

    armstage_model stage (
        .PH1E(PH1E),
        .PH2 (PH2),
        .HOLD(HOLD),
        .TEST(TEST),
        .F   (F),
        .VIN (vin),
        .VREF(vref),
        .RES (res),
        .D   (stage_code),
        .CODE(code)
    );

    // Input for each forced code, 100 mV inside the neighbour's range
    function automatic real input_for(int k);
        return k <= 0 ? 0.125 * k + 0.1 : 0.125 * k - 0.1;
    endfunction

    function automatic real expected_residue(int k);
        return 4.0 * input_for(k) - k * Vref;
    endfunction

    function automatic logic [6:1] thermometer(int ones);
        return 6'((1 << ones) - 1);
    endfunction

    function automatic bit wait_ok(int first_change_rise);
        return first_change_rise == SyncPeriods + WaitPeriods + Conversions;
    endfunction

    function automatic bit hold_ok(int periods);
        return periods == HoldPeriods;
    endfunction

    function automatic bit step_ok(int rises_after_release);
        return rises_after_release == StepPeriods;
    endfunction

    function automatic bit gap_ok(int rises_after_release);
        return rises_after_release == StepPeriods + Conversions;
    endfunction

    function automatic bit residue_ok(real residue, int k);
        real error;
        error = residue - expected_residue(k);
        return error <= Tolerance && error >= -Tolerance;
    endfunction

    function automatic void fail(string message);
        failures++;
        $display("FAIL at %0d ns, seed %0d: %s", $time, seed, message);
    endfunction

    // Drive the input from the code that the sequencer forces
    always @(F) begin
        vin = input_for($countones(F) - 3);
    end

    // Count PH2 rises from the first one that sees EN and TEST high
    always @(posedge PH2) begin
        if (armed) rises++;
    end

    // The first output change must be the first hold, after the synchroniser,
    // the wait and the first code's conversions
    always @(HOLD or F) begin
        if (armed && !first_change_seen) begin
            first_change_seen = 1'b1;
            if (HOLD !== 1'b1 || F !== 6'b000000)
                fail($sformatf("first output change is HOLD %b F %b, not the first hold", HOLD, F));
            if (!wait_ok(rises))
                fail($sformatf("first hold after %0d PH2 rises, expected %0d",
                               rises, SyncPeriods + WaitPeriods + Conversions));
        end
    end

    // HOLD and F move only while PH2 is high
    always @(HOLD) begin
        if (edges_armed && PH2 !== 1'b1) fail($sformatf("HOLD went to %b while PH2 was low", HOLD));
    end

    always @(F) begin
        if (edges_armed && PH2 !== 1'b1) fail($sformatf("F went to %b while PH2 was low", F));
        if (armed && HOLD === 1'b1) fail($sformatf("F went to %b during a hold", F));
    end

    // F moves one PH2 rise after each hold ends, and never after the last one
    always @(F) begin
        if (armed && holds >= Codes) begin
            fail($sformatf("F went to %b after the last hold", F));
        end else if (step_due) begin
            step_due = 1'b0;
            step_rises = rises - release_rise;
            if (!step_ok(rises - release_rise))
                fail($sformatf("F moved %0d PH2 rises after hold %0d ended, expected %0d",
                               rises - release_rise, holds, StepPeriods));
        end
    end

    // The next hold follows its code's step and conversions
    always @(posedge HOLD) begin
        if (hold_due) begin
            hold_due = 1'b0;
            if (step_due) begin
                step_due = 1'b0;
                fail($sformatf("hold %0d starts before F moved", holds + 1));
            end
            if (gap_ok(rises - release_rise))
                $display("code %0d: F moved after %0d and the hold started after %0d PH2 rises",
                         holds - 3, step_rises, rises - release_rise);
            else
                fail($sformatf("hold %0d starts %0d PH2 rises after hold %0d ended, expected %0d",
                               holds + 1, rises - release_rise, holds, StepPeriods + Conversions));
        end
    end

    // Start each hold on the next code
    always @(posedge HOLD) begin
        if (armed) begin
            if (holds >= Codes) begin
                fail($sformatf("hold %0d after the last code", holds + 1));
            end else if (F !== thermometer(holds)) begin
                fail($sformatf("hold %0d has F %b, expected %b", holds + 1, F, thermometer(holds)));
            end
            held_periods = 0;
            held_residue_seen = 1'b0;
        end
    end

    // Count held periods and keep the residue of the latest one
    always @(negedge PH2) begin
        if (armed && HOLD === 1'b1) begin
            held_periods++;
            held_residue = res;
            held_residue_seen = 1'b1;
        end
    end

    // Judge each hold as it ends
    always @(negedge HOLD) begin
        if (armed && holds < Codes) begin
            if (!hold_ok(held_periods))
                fail($sformatf("code %0d held for %0d PH2 periods, expected %0d",
                               holds - 3, held_periods, HoldPeriods));
            if (!held_residue_seen)
                fail($sformatf("code %0d has no held residue", holds - 3));
            else if (!residue_ok(held_residue, holds - 3))
                fail($sformatf("code %0d residue %.6f V, expected %.6f V",
                               holds - 3, held_residue, expected_residue(holds - 3)));
            else
                $display("code %0d: %0d held periods, residue %.6f V", holds - 3, held_periods,
                         held_residue);
            holds++;
            release_rise = rises;
            step_due = holds < Codes;
            hold_due = holds < Codes;
        end
    end

    // Check the checks on known answers
    task automatic check_checks();
        int earlier_failures;
        earlier_failures = failures;
        if (!wait_ok(36) || wait_ok(35) || wait_ok(37)) fail("wait check does not single out 32 periods");
        if (!hold_ok(20) || hold_ok(19) || hold_ok(21)) fail("hold check does not single out 20 periods");
        if (!step_ok(1) || step_ok(0) || step_ok(2)) fail("step check does not single out 1 period");
        if (!gap_ok(3) || gap_ok(2) || gap_ok(4)) fail("gap check does not single out 3 periods");
        if (!residue_ok(0.4, -3) || !residue_ok(-0.4, 3) || residue_ok(-0.4, -3) || residue_ok(0.8, -3))
            fail("residue check does not give +-0.4 V at the end codes");
        if (thermometer(0) !== 6'b000000 || thermometer(1) !== 6'b000001 || thermometer(6) !== 6'b111111)
            fail("thermometer codes are wrong");
        if (failures == earlier_failures) $display("checks pass their known answers");
    endtask

    // Fill every register of the sequencer from the seed. The second draw is
    // used because the first one barely moves between nearby seeds.
    task automatic scramble(int seed_value);
        int state;
        logic [31:0] bits;
        state = seed_value;
        bits = $random(state);
        bits = $random(state);
        dut.enable_sync = bits[1:0];
        dut.test_sync = bits[3:2];
        dut.count = bits[8:4];
        dut.HOLD = bits[9];
        dut.F = bits[15:10];
        dut.mode = dut.mode.first();
        repeat (bits[17:16]) dut.mode = dut.mode.next();
        $display("seed %0d: sync %b %b, mode %0d, count %0d, HOLD %b, F %b", seed_value,
                 dut.enable_sync, dut.test_sync, dut.mode, dut.count, dut.HOLD, dut.F);
    endtask

    // Run one sequence from reset or from scrambled registers
    task automatic run_sequence(int seed_value);
        int earlier_failures;
        int periods;
        earlier_failures = failures;
        seed = seed_value;

        // Start 10 ns into a period, clear of every clock edge
        @(posedge PH1);
        #10;
        edges_armed = 1'b0;
        TEST = 1'b0;
        if (seed_value == 0) begin
            EN = 1'b0;
            $display("seed 0: EN and TEST low from power-up");
        end else begin
            EN = 1'b1;
            scramble(seed_value);
        end
        #1 edges_armed = 1'b1;

        // Hold the sequencer in reset, then start it
        repeat (StartPeriods) @(posedge PH1);
        #10;
        rises = 0;
        holds = 0;
        first_change_seen = 1'b0;
        step_due = 1'b0;
        hold_due = 1'b0;
        EN = 1'b1;
        TEST = 1'b1;
        armed = 1'b1;

        // Run until the last hold ends, then watch for more
        periods = 0;
        while (holds < Codes && periods < TimeoutPeriods) begin
            @(posedge PH2);
            periods++;
        end
        if (holds < Codes) fail($sformatf("time-out after %0d holds", holds));
        repeat (DonePeriods) @(posedge PH2);
        if (HOLD !== 1'b0 || F !== 6'b111111)
            fail($sformatf("sequence ends with HOLD %b F %b, expected 0 and 111111", HOLD, F));
        armed = 1'b0;
        $display("seed %0d: %0d holds in %0d PH2 rises, %0d failures", seed_value, holds, rises,
                 failures - earlier_failures);
    endtask

    initial begin
        check_checks();
        foreach (seeds[i]) run_sequence(seeds[i]);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
