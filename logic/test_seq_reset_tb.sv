// test_seq reset test

`timescale 1ns / 1ps

module test_seq_reset_tb;

    localparam int Cases = 3;
    localparam int ResetPeriods = 4;
    localparam int HeldPeriods = 3;

    logic PH2 = 1'b0;
    logic [Cases-1:0] enable;
    logic [Cases-1:0] test;
    logic [Cases-1:0] hold;
    logic [6:1] code [Cases];
    int unknown;
    int unknown_outputs = 0;
    int known_at_power_up = 0;

    // PH2 high from 50 to 97 ns of each 100 ns period
    always begin
        #50 PH2 = 1'b1;
        #47 PH2 = 1'b0;
        #3;
    end

    // One sequencer for each way into reset: EN low, TEST low, both low
    for (genvar i = 0; i < Cases; i++) begin : dut
        test_seq sequencer (
            .PH2 (PH2),
            .EN  (enable[i]),
            .TEST(test[i]),
            .HOLD(hold[i]),
            .F   (code[i])
        );
    end

    function automatic int unknown_bits(input logic hold_bit, input logic [6:1] f);
        int n = 0;
        if ($isunknown(hold_bit)) n++;
        for (int b = 1; b <= 6; b++) if ($isunknown(f[b])) n++;
        return n;
    endfunction

    initial begin
        enable = 3'b010;
        test   = 3'b001;

        // Confirm the outputs power up unknown, so the check below can see X
        #1;
        for (int i = 0; i < Cases; i++) begin
            if (unknown_bits(hold[i], code[i]) != 7) known_at_power_up++;
        end
        if (known_at_power_up != 0) begin
            $display("error: %0d sequencers have known outputs before reset, so X cannot be seen",
                     known_at_power_up);
            $fatal(1);
        end

        // Check every output after reset, then while reset is held
        #(ResetPeriods * 100 - 1);
        for (int period = 0; period < HeldPeriods; period++) begin
            for (int i = 0; i < Cases; i++) begin
                unknown = unknown_bits(hold[i], code[i]);
                if (unknown != 0)
                    $display("EN %b TEST %b at %0d ns: HOLD %b F %b, %0d unknown",
                             enable[i], test[i], $time, hold[i], code[i], unknown);
                unknown_outputs += unknown;
            end
            #100;
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
