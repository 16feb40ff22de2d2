// armstage stage model

`timescale 1ns / 1ps

module armstage_model (
    input  logic       PH1E,
    input  logic       PH2,
    input  logic       HOLD,
    input  logic       TEST,
    input  logic [6:1] F,
    input  real        VIN,
    input  real        VREF,
    output real        RES,
    output logic [2:0] D,
    output logic [9:0] CODE
);

    localparam int Units = 6;
    localparam int ParamCount = 28;

    // Parameters
    real cf_p, cf_n, cp_p, cp_n;
    real cu_p[1:Units];
    real cu_n[1:Units];
    real a0, swing_mv, tau_ns, t_amp_ns, offset_mv, noise_uv;
    real thr_mv[1:Units];

    string param_names[ParamCount];
    real   param_values[ParamCount];
    bit    param_seen[ParamCount];

    // Derived constants
    real total_p, total_n, beta_p, beta_n, settling;
    real weight_p[64];
    real weight_n[64];
    real thr[1:Units];

    // Sampled state
    real        x;
    logic [6:1] thermometer;
    int         k;
    real        v_p, v_n;
    int         noise_seed;
    bit         noise_on;
    bit         loaded = 1'b0;

    logic ph1e_int, ph2_int;

    assign ph1e_int = PH1E & ~HOLD;
    assign ph2_int  = PH2 | HOLD;

    // Name the parameter file keys
    function automatic void name_params();
        int index;
        index = 0;
        param_names[index++] = "cf_p_ff";
        param_names[index++] = "cf_n_ff";
        for (int j = 1; j <= Units; j++) param_names[index++] = $sformatf("cu_p%0d_ff", j);
        for (int j = 1; j <= Units; j++) param_names[index++] = $sformatf("cu_n%0d_ff", j);
        param_names[index++] = "cp_p_ff";
        param_names[index++] = "cp_n_ff";
        param_names[index++] = "a0";
        param_names[index++] = "swing_mv";
        param_names[index++] = "tau_ns";
        param_names[index++] = "t_amp_ns";
        param_names[index++] = "offset_mv";
        for (int j = 1; j <= Units; j++) param_names[index++] = $sformatf("thr%0d_mv", j);
        param_names[index++] = "noise_uv";
    endfunction

    function automatic int param_index(string name);
        for (int i = 0; i < ParamCount; i++) begin
            if (param_names[i] == name) return i;
        end
        return -1;
    endfunction

    function automatic real param(string name);
        return param_values[param_index(name)];
    endfunction

    // Ideal stage at a nominal 0.5 V reference
    task automatic ideal_params();
        for (int i = 0; i < ParamCount; i++) param_values[i] = 0.0;
        param_values[param_index("cf_p_ff")] = 340.0;
        param_values[param_index("cf_n_ff")] = 340.0;
        for (int j = 1; j <= Units; j++) begin
            param_values[param_index($sformatf("cu_p%0d_ff", j))] = 170.0;
            param_values[param_index($sformatf("cu_n%0d_ff", j))] = 170.0;
            param_values[param_index($sformatf("thr%0d_mv", j))] = (2 * j - 7) * 500.0 / 8.0;
        end
        param_values[param_index("a0")] = 1e30;
        param_values[param_index("swing_mv")] = 1e30;
        param_values[param_index("t_amp_ns")] = 46.0;
    endtask

    // Read name-value lines, stopping on anything unexpected
    task automatic read_params(string path);
        int    file, line_number, count, index;
        string line, name, value_text, extra;
        real   value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "%s: cannot open the stage parameter file", path);
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            count = $sscanf(line, "%s %s %s", name, value_text, extra);
            if (count <= 0 || name.substr(0, 0) == "#") continue;
            if (count != 2) $fatal(1, "%s:%0d: expected a name and a value", path, line_number);
            index = param_index(name);
            if (index < 0) $fatal(1, "%s:%0d: unknown parameter %s", path, line_number, name);
            if (param_seen[index]) $fatal(1, "%s:%0d: %s given twice", path, line_number, name);
            if ($sscanf(value_text, "%f%s", value, extra) != 1)
                $fatal(1, "%s:%0d: %s is not a number: %s", path, line_number, name, value_text);
            param_values[index] = value;
            param_seen[index] = 1'b1;
        end
        $fclose(file);

        for (int i = 0; i < ParamCount; i++) begin
            if (!param_seen[i])
                $fatal(1, "%s:%0d: end of file without %s", path, line_number, param_names[i]);
        end
    endtask

    // Copy the table into the named parameters
    task automatic apply_params();
        cf_p = param("cf_p_ff");
        cf_n = param("cf_n_ff");
        cp_p = param("cp_p_ff");
        cp_n = param("cp_n_ff");
        for (int j = 1; j <= Units; j++) begin
            cu_p[j] = param($sformatf("cu_p%0d_ff", j));
            cu_n[j] = param($sformatf("cu_n%0d_ff", j));
            thr_mv[j] = param($sformatf("thr%0d_mv", j));
            thr[j] = thr_mv[j] / 1000.0;
        end
        a0 = param("a0");
        swing_mv = param("swing_mv");
        tau_ns = param("tau_ns");
        t_amp_ns = param("t_amp_ns");
        offset_mv = param("offset_mv");
        noise_uv = param("noise_uv");
    endtask

    // Fold the capacitors into per-side constants and a DAC weight per code
    task automatic prepare_sides();
        total_p = cf_p;
        total_n = cf_n;
        for (int j = 1; j <= Units; j++) begin
            total_p += cu_p[j];
            total_n += cu_n[j];
        end
        beta_p = cf_p / (total_p + cp_p);
        beta_n = cf_n / (total_n + cp_n);
        settling = tau_ns == 0.0 ? 1.0 : 1.0 - $exp(-t_amp_ns / tau_ns);

        for (int code = 0; code < 64; code++) begin
            weight_p[code] = 0.0;
            weight_n[code] = 0.0;
            for (int j = 1; j <= Units; j++) begin
                weight_p[code] += cu_p[j] * (code[j - 1] ? 1.0 : -1.0);
                weight_n[code] += cu_n[j] * (code[j - 1] ? 1.0 : -1.0);
            end
        end
    endtask

    // Ideal 8-bit backend after the stage
    function logic [9:0] convert(real residue, real vref, int code_k);
        real backend;
        int  total;
        backend = $floor((residue + vref) * 256.0 / (2.0 * vref));
        if (backend < 0.0) backend = 0.0;
        if (backend > 255.0) backend = 255.0;
        total = 128 * (code_k + 3) + int'(backend);
        if (total < 0) total = 0;
        if (total > 1023) total = 1023;
        return total[9:0];
    endfunction

    // Load the parameters and the noise seed
    initial begin
        string path;
        name_params();
        if ($value$plusargs("stage_params=%s", path)) begin
            read_params(path);
        end else begin
            ideal_params();
        end
        apply_params();
        prepare_sides();

        noise_on = 1'b0;
        if ($test$plusargs("noise_seed=")) begin
            if (!$value$plusargs("noise_seed=%d", noise_seed) || noise_seed <= 0)
                $fatal(1, "+noise_seed must be a positive integer");
            noise_on = 1'b1;
        end

        x = 0.0;
        thermometer = 6'b000111;
        k = 0;
        RES = 0.0;
        D = 3'd3;
        CODE = 10'd512;
        loaded = 1'b1;
    end

    // Sample and decide. A clock edge at time zero that comes before the parameters are
    // loaded is ignored.
    always @(negedge ph1e_int) if (loaded) begin
        x = VIN;
        if (noise_on) x += noise_uv * 1e-6 * $dist_normal(noise_seed, 0, 1000000) / 1e6;
        if (TEST) begin
            thermometer = F;
        end else begin
            thermometer = {x > thr[6], x > thr[5], x > thr[4], x > thr[3], x > thr[2], x > thr[1]};
        end
        k = $countones(thermometer) - 3;
    end

    // Amplify, each side charging its own feedback capacitor
    // OTA gain at a differential residue, falling with the output swing
    function automatic real ota_gain(real residue);
        real ratio;
        ratio = residue * 1000.0 / swing_mv;
        return a0 / (1.0 + ratio * ratio);
    endfunction

    // Closed-loop residue, the gain taken at the residue it gives
    function automatic real residue(real side_p, real side_n);
        real value;
        value = side_p - side_n;
        for (int pass = 0; pass < 3; pass++) begin
            value = side_p / (1.0 + 1.0 / (ota_gain(value) * beta_p))
                  - side_n / (1.0 + 1.0 / (ota_gain(value) * beta_n));
        end
        return value;
    endfunction

    // The residue at the judging time still carries its settling error. A held amplify phase
    // runs on past the next PH2 rise, by which time the residue has settled.
    real settled;
    bit  amplifying = 1'b0;

    always @(posedge ph2_int) if (loaded) begin
        v_p = (total_p * x / 2.0 - weight_p[thermometer] * VREF / 2.0) / cf_p;
        v_n = (-total_n * x / 2.0 + weight_n[thermometer] * VREF / 2.0) / cf_n;
        settled = residue(v_p, v_n) + offset_mv / 1000.0;
        RES = residue(v_p, v_n) * settling + offset_mv / 1000.0;
        D = 3'(k + 3);
        CODE = convert(RES, VREF, k);
        amplifying = 1'b1;
    end

    always @(negedge ph2_int) amplifying = 1'b0;

    always @(posedge PH2) if (loaded && HOLD && amplifying) begin
        RES = settled;
        CODE = convert(RES, VREF, k);
    end

endmodule
