// ============================================================================
// ttd_model.sv    Timed real-number model of the delay macro
// ============================================================================

`timescale 1fs / 1fs

module ttd_model (
    input  real        RF_IN,
    output real        RF_OUT,
    input  logic [7:0] SEL,
    output logic       FLAG,
    input  real        VDD
);

    // ------------------------------------------------------------------------
    // Corner parameters
    // ------------------------------------------------------------------------

    localparam int OFF = 8;

    real  delay_fs [0:OFF];
    real  gain     [0:OFF];
    logic flag_of  [0:OFF];
    logic flag_two;
    real  vdd_v;
    real  flag_start_fs;
    real  bias_settle_fs;
    real  flag_rise_fs;
    real  flag_fall_fs;

    // Read once at time zero from +ttd_model=FILE, which the model bench
    // writes from the transistor runs of one corner.
    initial begin
        string path;
        string key;
        int    file;
        int    state;
        int    flag;
        int    lines;
        logic [OFF:0] seen;
        real   delay_ps;
        real   value;

        if (!$value$plusargs("ttd_model=%s", path))
            $fatal(1, "ttd_model: no parameter file, give +ttd_model=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "ttd_model: can't open %s", path);

        lines = 0;
        seen = '0;
        while ($fscanf(file, "%s", key) == 1) begin
            if (key == "state") begin
                if ($fscanf(file, "%d %f %f %d", state, delay_ps, value, flag) != 4
                        || state < 0 || state > 7)
                    $fatal(1, "ttd_model: %s: bad state line", path);
            end else if (key == "off") begin
                state = OFF;
                if ($fscanf(file, "%f %f %d", delay_ps, value, flag) != 3)
                    $fatal(1, "ttd_model: %s: bad off line", path);
            end else begin
                state = -1;
                if ($fscanf(file, "%f", value) != 1)
                    $fatal(1, "ttd_model: %s: no value for %s", path, key);
            end

            if (state >= 0) begin
                delay_fs[state] = delay_ps * 1e3;
                gain[state]     = value;
                flag_of[state]  = flag != 0;
                seen[state]     = 1'b1;
            end else begin
                if (key == "vdd_v")
                    vdd_v = value;
                else if (key == "flag_start_ns")
                    flag_start_fs = value * 1e6;
                else if (key == "bias_settle_ns")
                    bias_settle_fs = value * 1e6;
                else if (key == "flag_rise_ns")
                    flag_rise_fs = value * 1e6;
                else if (key == "flag_fall_ns")
                    flag_fall_fs = value * 1e6;
                else if (key == "flag_two")
                    flag_two = value != 0.0;
                else
                    $fatal(1, "ttd_model: %s: unknown key %s", path, key);
            end
            lines++;
        end
        $fclose(file);

        if (lines != 15 || seen != '1)
            $fatal(1, "ttd_model: %s holds %0d lines and states %b, expected 15 and every state",
                   path, lines, seen);
    end

    // ------------------------------------------------------------------------
    // Supply and bias
    // ------------------------------------------------------------------------

    // FLAG is valid flag_start after VDD reaches the corner value and the RF
    // path once VB has settled, both times counted from that moment. Both
    // stop at once when VDD drops.
    logic supply_good;
    logic flag_ready;
    logic biased;

    assign supply_good = VDD >= vdd_v;
    assign #(flag_start_fs, 0)  flag_ready = supply_good;
    assign #(bias_settle_fs, 0) biased     = supply_good;

    // ------------------------------------------------------------------------
    // RF path
    // ------------------------------------------------------------------------

    // RF_OUT(t) = sum over the taps on of g_k RF_IN(t - tau_k), and
    // g_off RF_IN(t - tau_off) with every tap off
    real delayed [0:OFF];

    always @(RF_IN)
        for (int k = 0; k <= OFF; k++)
            delayed[k] <= #(delay_fs[k]) RF_IN;

    always @* begin
        RF_OUT = 0.0;
        if (biased && SEL == 8'b0)
            RF_OUT = gain[OFF] * delayed[OFF];
        else if (biased)
            for (int k = 0; k < OFF; k++)
                if (SEL[k])
                    RF_OUT += gain[k] * delayed[k];
    end

    // ------------------------------------------------------------------------
    // Window comparator
    // ------------------------------------------------------------------------

    // FLAG = ready(t) W(SEL(t - settle)), W high for the taps that pass
    logic flag_target;
    logic flag_settled;

    always_comb begin
        flag_target = 1'b0;
        if ($countones(SEL) == 0)
            flag_target = flag_of[OFF];
        else if ($countones(SEL) > 1)
            flag_target = flag_two;
        else
            for (int k = 0; k < OFF; k++)
                if (SEL[k])
                    flag_target = flag_of[k];
    end

    assign #(flag_rise_fs, flag_fall_fs) flag_settled = flag_target;
    assign FLAG = flag_ready && flag_settled;

endmodule
