// Hold testbench of the stage model

`timescale 1ns / 1ps

module hold_bench;

    logic       ph1e = 1'b0;
    logic       ph2 = 1'b0;
    logic       hold = 1'b0;
    logic       test = 1'b0;
    logic [6:1] forced = '0;
    real        vin = 0.0;
    real        vref = 0.5;
    real        res;
    logic [2:0] d;
    logic [9:0] code;

    armstage_model stage (
        .PH1E(ph1e), .PH2(ph2), .HOLD(hold), .TEST(test), .F(forced),
        .VIN(vin), .VREF(vref), .RES(res), .D(d), .CODE(code)
    );

    // Run one clock period and print the outputs near its end
    task automatic period(string label);
        ph1e = 1'b1;
        #46 ph1e = 1'b0;
        #4 ph2 = 1'b1;
        #46 $display("%s %.6f %0d %0d", label, res * 1000.0, int'(d) - 3, code);
        #1 ph2 = 1'b0;
        #3;
    endtask

    initial begin
        vin = 0.1;
        period("free");

        // Assert HOLD in amplify, then move the input
        vin = 0.05;
        ph1e = 1'b1;
        #46 ph1e = 1'b0;
        #4 ph2 = 1'b1;
        #10 hold = 1'b1;
        #36 $display("held %.6f %0d %0d", res * 1000.0, int'(d) - 3, code);
        #1 ph2 = 1'b0;
        #3 vin = -0.3;
        repeat (5) period("held");

        // Release HOLD at a PH2 rise
        ph1e = 1'b1;
        #46 ph1e = 1'b0;
        #4 ph2 = 1'b1;
        hold = 1'b0;
        #46 $display("released %.6f %0d %0d", res * 1000.0, int'(d) - 3, code);
        #1 ph2 = 1'b0;
        #3 period("free");
        $finish;
    end

endmodule
