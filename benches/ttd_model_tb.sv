// ============================================================================
// ttd_model_tb.sv    Decoder and sequencer around the real-number model
// ============================================================================

`timescale 1fs / 1fs

module ttd_model_tb;

    // ------------------------------------------------------------------------
    // Stimulus constants
    // ------------------------------------------------------------------------

    localparam real NS          = 1e6;      // fs
    localparam real PS          = 1e3;
    localparam real TCK_PERIOD  = 100.0 * NS;   // 10 MHz, the pin's limit
    localparam real RAMP        = 100.0 * NS;
    localparam real SETTLE      = 100.0 * NS;
    localparam real CARRIER     = 22e9;
    localparam int  CYCLES      = 10;
    localparam real AMPLITUDE   = 0.02;
    localparam real TICK        = 100.0;    // fs between burst samples
    localparam real TAIL        = 1.0 * NS;
    localparam real DELAY_SLACK = 0.2 * PS;
    localparam real GAIN_SLACK  = 0.01;     // relative
    localparam int  OFF         = 8;

    logic [2:0] dly;
    logic       en;
    logic       test;
    logic       tck;
    logic       flag;
    logic [7:0] sel;
    logic       tdo;
    real        rf_in;
    real        rf_out;
    real        vdd;

    int failures = 0;
    int trace    = 0;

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

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic fail(input string message);
        failures++;
        $display("fail at %0.3f ns: %s", $realtime / NS, message);
    endtask

    task automatic expect_pins(input logic [7:0] want_sel, input logic want_flag,
                               input logic want_tdo, input string where);
        if (sel !== want_sel || flag !== want_flag || tdo !== want_tdo)
            fail($sformatf("%s: SEL %b FLAG %b TDO %b, expected %b %b %b", where,
                           sel, flag, tdo, want_sel, want_flag, want_tdo));
    endtask

    // ------------------------------------------------------------------------
    // Burst through the model
    // ------------------------------------------------------------------------

    // Sends one Hann burst and returns the energy-centroid arrival (fs) and
    // the output over input energy ratio, as amplitude. The output is read
    // half a tick after each input sample, so both are sampled alike.
    task automatic send_burst(output real arrival, output real gain, input int record);
        real length;
        real start;
        real t;
        real x;
        real y;
        real in_energy;
        real in_moment;
        real out_energy;
        real out_moment;

        length = CYCLES / CARRIER * 1e15;
        start = $realtime;
        in_energy = 0.0;
        in_moment = 0.0;
        out_energy = 0.0;
        out_moment = 0.0;

        for (int n = 0; n * TICK <= length + TAIL; n++) begin
            t = n * TICK;
            x = 0.0;
            if (t < length)
                x = AMPLITUDE * $sin(2.0 * 3.141592653589793 * CARRIER * t * 1e-15)
                    * 0.5 * (1.0 - $cos(2.0 * 3.141592653589793 * t / length));
            rf_in = x;
            #(TICK / 2);
            y = rf_out;
            in_energy += x * x;
            in_moment += t * x * x;
            out_energy += y * y;
            out_moment += t * y * y;
            if (record != 0 && trace != 0)
                $fdisplay(trace, "%0.1f %.9e %.9e", $realtime, x, y);
            #(TICK / 2);
        end
        rf_in = 0.0;

        arrival = out_energy > 0.0 ? out_moment / out_energy - in_moment / in_energy : 0.0;
        gain = $sqrt(out_energy / in_energy);
    endtask

    // ------------------------------------------------------------------------
    // Sequencer clock
    // ------------------------------------------------------------------------

    task automatic tck_cycle;
        #(TCK_PERIOD / 2) tck = 1'b1;
        #(TCK_PERIOD / 2) tck = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        string path;
        real   arrival;
        real   gain;
        real   last_arrival;
        real   lowest_gain;
        logic [8:0] word;

        if ($value$plusargs("trace=%s", path)) begin
            trace = $fopen(path, "w");
            if (trace == 0)
                $fatal(1, "can't open trace file %s", path);
        end

        dly = 3'd0;
        en = 1'b1;
        test = 1'b0;
        tck = 1'b0;
        rf_in = 0.0;
        vdd = 0.0;

        // supply ramp, nothing valid before the bias has started
        for (int step = 1; step <= 100; step++)
            #(RAMP / 100) vdd = model.vdd_v * step / 100.0;
        send_burst(arrival, gain, 0);
        if (gain != 0.0)
            fail("RF passes before VB has settled");
        #(model.flag_start_fs / 2);
        if (flag !== 1'b0)
            fail("FLAG high before the bias has started");
        #(model.flag_start_fs);
        if (flag !== 1'b1)
            fail("FLAG still low after the bias has started");
        #(model.bias_settle_fs + SETTLE);

        // each code in turn, in increasing delay order
        last_arrival = -1e9;
        lowest_gain = 1e9;
        for (int code = 0; code < 8; code++) begin
            dly = code;
            #(SETTLE);
            expect_pins(8'b1 << code, 1'b1, 1'b0, $sformatf("DLY %0d", code));
            send_burst(arrival, gain, code == 0 || code == 7);
            if ($abs(arrival - model.delay_fs[code]) > DELAY_SLACK)
                fail($sformatf("DLY %0d arrives after %0.3f ps, state %0d takes %0.3f ps",
                               code, arrival / PS, code, model.delay_fs[code] / PS));
            if ($abs(gain / model.gain[code] - 1.0) > GAIN_SLACK)
                fail($sformatf("DLY %0d passes %0.4f, state %0d has %0.4f",
                               code, gain, code, model.gain[code]));
            if (arrival <= last_arrival)
                fail($sformatf("DLY %0d arrives no later than DLY %0d", code, code - 1));
            last_arrival = arrival;
            if (gain < lowest_gain)
                lowest_gain = gain;
        end

        // EN low, every tap off
        en = 1'b0;
        #(SETTLE);
        expect_pins(8'b0, 1'b0, 1'b0, "EN low");
        send_burst(arrival, gain, 0);
        if ($abs(gain / model.gain[OFF] - 1.0) > GAIN_SLACK || gain >= lowest_gain)
            fail($sformatf("EN low passes %0.4f, all-off has %0.4f", gain, model.gain[OFF]));

        // full test sequence
        en = 1'b1;
        dly = 3'd5;
        #(SETTLE);
        test = 1'b1;
        #(TCK_PERIOD / 4);
        expect_pins(8'b1 << 5, 1'b1, 1'b0, "TEST high, before the first edge");
        for (int state = 0; state < 9; state++) begin
            tck_cycle();
            #(TCK_PERIOD / 4);
            expect_pins(state < 8 ? 8'b1 << state : 8'b0, state < 8 ? 1'b1 : 1'b0, 1'b0,
                        $sformatf("test step %0d", state));
        end
        for (int bit_index = 0; bit_index < 9; bit_index++) begin
            tck_cycle();
            #(TCK_PERIOD / 4);
            word[bit_index] = tdo;
            if (sel !== 8'b0)
                fail($sformatf("SEL %b while bit %0d is shifted out", sel, bit_index));
        end
        // word[0] came out first and belongs to state 0
        if (word !== 9'b0_1111_1111)
            fail($sformatf("TDO word %b (all-off first), expected 011111111", word));

        // all-off held until TEST falls
        for (int cycle = 0; cycle < 5; cycle++) begin
            tck_cycle();
            #(TCK_PERIOD / 4);
            expect_pins(8'b0, 1'b0, 1'b0, $sformatf("hold cycle %0d", cycle));
        end
        test = 1'b0;
        #(SETTLE);
        expect_pins(8'b1 << 5, 1'b1, 1'b0, "TEST low again");

        if (trace != 0)
            $fclose(trace);
        $display("failures %0d", failures);
        $finish;
    end

endmodule
