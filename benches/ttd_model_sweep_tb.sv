// ============================================================================
// ttd_model_sweep_tb.sv    Delay-code sweep of the real-number model
// ============================================================================

`timescale 1fs / 1fs

module ttd_model_sweep_tb;

    // ------------------------------------------------------------------------
    // Stimulus constants
    // ------------------------------------------------------------------------

    localparam real NS          = 1e6;      // fs
    localparam real PS          = 1e3;
    localparam real RAMP        = 100.0 * NS;
    localparam real SETTLE      = 100.0 * NS;
    localparam real CARRIER     = 22e9;
    localparam real SIGMA       = 50.0 * PS;    // envelope, about 3.2 GHz rms of spectrum
    localparam real SPACING     = 600.0 * PS;
    localparam int  PULSES      = 2;
    localparam real AMPLITUDE   = 0.02;
    localparam real TICK        = 100.0;    // fs
    localparam real DELAY_SLACK = 0.2 * PS;
    localparam real GAIN_SLACK  = 0.01;
    localparam int  OFF         = 8;

    logic [2:0] dly;
    logic       en;
    logic       tck;
    logic       test;
    logic       flag;
    logic [7:0] sel;
    logic       tdo;
    real        rf_in;
    real        rf_out;
    real        vdd;

    int failures = 0;

    ttd_ctrl ctrl (
        .DLY  (dly),
        .EN   (en),
        .TEST (test),
        .TCK  (tck),
        .FLAG (flag),
        .SEL  (sel),
        .TDO  (tdo)
    );

    ttd_model model (
        .RF_IN  (rf_in),
        .RF_OUT (rf_out),
        .SEL    (sel),
        .FLAG   (flag),
        .VDD    (vdd)
    );

    task automatic fail(input string message);
        failures++;
        $display("fail at %0.3f ns: %s", $realtime / NS, message);
    endtask

    // ------------------------------------------------------------------------
    // Pulse train
    // ------------------------------------------------------------------------

    // Gaussian pulses of the carrier, one every SPACING, each centred in its
    // own slot. Each pulse's energy centroid and gain are printed as
    // "pulse FROM TO INDEX ARRIVAL_PS GAIN".
    task automatic send_train(input int from, input int to, input real want_delay,
                              input real want_gain);
        real t;
        real x;
        real y;
        real in_energy  [PULSES];
        real in_moment  [PULSES];
        real out_energy [PULSES];
        real out_moment [PULSES];
        real arrival;
        real gain;
        int  slot;

        for (int k = 0; k < PULSES; k++) begin
            in_energy[k] = 0.0;
            in_moment[k] = 0.0;
            out_energy[k] = 0.0;
            out_moment[k] = 0.0;
        end

        for (int n = 0; n * TICK < PULSES * SPACING; n++) begin
            t = n * TICK;
            slot = int'($floor(t / SPACING));
            x = AMPLITUDE * $exp(-0.5 * ((t - (slot + 0.5) * SPACING) / SIGMA) ** 2)
                * $sin(2.0 * 3.141592653589793 * CARRIER * t * 1e-15);
            rf_in = x;
            #(TICK / 2);
            y = rf_out;
            in_energy[slot] += x * x;
            in_moment[slot] += t * x * x;
            out_energy[slot] += y * y;
            out_moment[slot] += t * y * y;
            #(TICK / 2);
        end
        rf_in = 0.0;

        for (int k = 0; k < PULSES; k++) begin
            arrival = out_moment[k] / out_energy[k] - in_moment[k] / in_energy[k];
            gain = $sqrt(out_energy[k] / in_energy[k]);
            $display("pulse %0d %0d %0d %.4f %.6f", from, to, k, arrival / PS, gain);
            if ($abs(arrival - want_delay) > DELAY_SLACK
                    || $abs(gain / want_gain - 1.0) > GAIN_SLACK)
                fail($sformatf("code %0d after %0d, pulse %0d: %.3f ps and %.4f, expected %.3f ps and %.4f",
                               to, from, k, arrival / PS, gain, want_delay / PS, want_gain));
        end
    endtask

    // ------------------------------------------------------------------------
    // Sweep
    // ------------------------------------------------------------------------

    initial begin
        dly = 3'd0;
        en = 1'b1;
        test = 1'b0;
        tck = 1'b0;
        rf_in = 0.0;
        vdd = 0.0;

        for (int step = 1; step <= 100; step++)
            #(RAMP / 100) vdd = model.vdd_v * step / 100.0;
        #(model.bias_settle_fs + SETTLE);

        // every code after every code, then all-off
        for (int from = 0; from < 8; from++)
            for (int to = 0; to < 8; to++) begin
                dly = from;
                #(SETTLE);
                dly = to;
                #(SETTLE);
                if (sel !== 8'b1 << to || flag !== 1'b1)
                    fail($sformatf("code %0d after %0d: SEL %b FLAG %b", to, from, sel, flag));
                send_train(from, to, model.delay_fs[to], model.gain[to]);
            end

        en = 1'b0;
        #(SETTLE);
        if (sel !== 8'b0 || flag !== 1'b0)
            fail($sformatf("EN low: SEL %b FLAG %b", sel, flag));
        send_train(7, OFF, model.delay_fs[OFF], model.gain[OFF]);

        $display("failures %0d", failures);
        $finish;
    end

endmodule
