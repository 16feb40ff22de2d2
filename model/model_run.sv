// armstage model runner

`timescale 1ns / 1ps

module model_run;

    localparam real PeriodNs = 100.0;
    localparam real SampleEndNs = 46.0;
    localparam real AmplifyStartNs = 50.0;
    localparam real AmplifyEndNs = 97.0;
    localparam int  NotForced = 99;
    localparam int  HoldPeriods = 20;

    logic       ph1e, ph2, hold, test;
    logic [6:1] forced;
    real        vin, vref, res;
    logic [2:0] d;
    logic [9:0] code;

    real x_mv[$];
    real vref_mv[$];
    int  forced_k[$];
    bit  held[$];

    armstage_model stage (
        .PH1E(ph1e), .PH2(ph2), .HOLD(hold), .TEST(test), .F(forced),
        .VIN(vin), .VREF(vref), .RES(res), .D(d), .CODE(code)
    );

    // Read one conversion a line
    task automatic read_inputs(string path);
        int    file, line_number, count, k;
        string line, x_text, vref_text, forced_text, held_text, extra;
        real   x_value, vref_value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "%s: cannot open the input file", path);
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            count = $sscanf(line, "%s %s %s %s %s", x_text, vref_text, forced_text, held_text, extra);
            if (count <= 0 || x_text.substr(0, 0) == "#") continue;
            if (count != 4)
                $fatal(1, "%s:%0d: expected x_mv, vref_mv, a forced code and a hold flag", path, line_number);
            if ($sscanf(x_text, "%f%s", x_value, extra) != 1)
                $fatal(1, "%s:%0d: x_mv is not a number: %s", path, line_number, x_text);
            if ($sscanf(vref_text, "%f%s", vref_value, extra) != 1 || vref_value <= 0.0)
                $fatal(1, "%s:%0d: vref_mv is not a positive number: %s", path, line_number, vref_text);
            if (forced_text == "none") begin
                k = NotForced;
            end else if ($sscanf(forced_text, "%d%s", k, extra) != 1 || k < -3 || k > 3) begin
                $fatal(1, "%s:%0d: forced code is neither -3 to 3 nor none: %s", path, line_number,
                       forced_text);
            end
            if (held_text != "0" && held_text != "1")
                $fatal(1, "%s:%0d: hold flag is neither 0 nor 1: %s", path, line_number, held_text);
            if (held_text == "1" && k == NotForced)
                $fatal(1, "%s:%0d: a hold needs a forced code", path, line_number);
            x_mv.push_back(x_value);
            vref_mv.push_back(vref_value);
            forced_k.push_back(k);
            held.push_back(held_text == "1");
        end
        $fclose(file);
        if (x_mv.size() == 0) $fatal(1, "%s: no conversions", path);
    endtask

    // Fill the inputs with a ramp of free-running conversions
    task automatic make_ramp(string spec);
        real start_mv, step_mv, ramp_vref_mv;
        int  points;
        string extra;
        if ($sscanf(spec, "%f,%f,%d,%f%s", start_mv, step_mv, points, ramp_vref_mv, extra) != 4
                || points <= 0 || ramp_vref_mv <= 0.0)
            $fatal(1, "+ramp wants START_MV,STEP_MV,POINTS,VREF_MV, not %s", spec);
        for (int n = 0; n < points; n++) begin
            x_mv.push_back(start_mv + n * step_mv);
            vref_mv.push_back(ramp_vref_mv);
            forced_k.push_back(NotForced);
            held.push_back(1'b0);
        end
    endtask

    initial begin
        string input_path, output_path, ramp_spec;
        int    file;

        ph1e = 1'b0;
        ph2 = 1'b0;
        hold = 1'b0;
        test = 1'b0;
        forced = '0;
        vin = 0.0;
        vref = 0.5;

        if (!$value$plusargs("outputs=%s", output_path)) $fatal(1, "no +outputs=FILE");
        if ($value$plusargs("inputs=%s", input_path)) begin
            read_inputs(input_path);
        end else if ($value$plusargs("ramp=%s", ramp_spec)) begin
            make_ramp(ramp_spec);
        end else begin
            $fatal(1, "no +inputs=FILE or +ramp=START_MV,STEP_MV,POINTS,VREF_MV");
        end
        file = $fopen(output_path, "w");
        if (file == 0) $fatal(1, "%s: cannot write the output file", output_path);
        $fdisplay(file, "# x_mv k res_mv code");
        $fdisplay(file, "# conversions %0d", x_mv.size());

        // Run each conversion in one 100 ns period, or a held one in test mode's hold of
        // 20 periods, raised just after the PH2 rise as the sequencer raises it
        for (int n = 0; n < x_mv.size(); n++) begin
            vin = x_mv[n] / 1000.0;
            vref = vref_mv[n] / 1000.0;
            test = forced_k[n] != NotForced;
            forced = test ? 6'((1 << (forced_k[n] + 3)) - 1) : '0;
            ph1e = 1'b1;
            #(SampleEndNs) ph1e = 1'b0;
            #(AmplifyStartNs - SampleEndNs) ph2 = 1'b1;
            if (held[n]) begin
                #1 hold = 1'b1;
                for (int period = 1; period < HoldPeriods; period++) begin
                    #(AmplifyEndNs - AmplifyStartNs - 1) ph2 = 1'b0;
                    #(PeriodNs - AmplifyEndNs + AmplifyStartNs) ph2 = 1'b1;
                    #1;
                end
                #(AmplifyEndNs - AmplifyStartNs - 1);
            end else begin
                #(AmplifyEndNs - AmplifyStartNs);
            end
            $fdisplay(file, "%.9f %0d %.9f %0d", x_mv[n], int'(d) - 3, res * 1000.0, code);
            hold = 1'b0;
            ph2 = 1'b0;
            #(PeriodNs - AmplifyEndNs);
        end

        $fdisplay(file, "# end");
        $fclose(file);
        $finish;
    end

endmodule
