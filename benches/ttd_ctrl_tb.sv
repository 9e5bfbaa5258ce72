// ============================================================================
// ttd_ctrl_tb.sv    Self-checking testbench of the decoder and sequencer
// ============================================================================

`timescale 1ns / 1ps

module ttd_ctrl_tb;

    localparam real TCK_PERIOD  = 100.0;    // 10 MHz, the pin's limit
    localparam real FLAG_SETTLE = 50.0;
    localparam int  FAILING     = 5;        // state whose bias reads wrong

    logic [2:0] dly;
    logic       en;
    logic       test;
    logic       tck;
    logic       flag;
    logic [7:0] sel;
    logic       tdo;

    int failures = 0;

    ttd_ctrl dut (
        .DLY  (dly),
        .EN   (en),
        .TEST (test),
        .TCK  (tck),
        .FLAG (flag),
        .SEL  (sel),
        .TDO  (tdo)
    );

    // ------------------------------------------------------------------------
    // Window comparator stand-in
    // ------------------------------------------------------------------------

    // FLAG is high for exactly one tap on, except the failing state, and
    // settles 50 ns after SEL moves.
    function automatic logic flag_for(input logic [7:0] select);
        return select != 8'b0 && (select & (select - 8'd1)) == 8'b0
               && select != (8'b1 << FAILING);
    endfunction

    always @(sel)
        flag <= #(FLAG_SETTLE) flag_for(sel);

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic expect_outputs(input logic [7:0] want_sel, input logic want_tdo,
                                  input string where);
        if (sel !== want_sel || tdo !== want_tdo) begin
            failures++;
            $display("fail %s: SEL %b TDO %b, expected SEL %b TDO %b",
                     where, sel, tdo, want_sel, want_tdo);
        end
    endtask

    task automatic tck_cycle;
        #(TCK_PERIOD / 2) tck = 1'b1;
        #(TCK_PERIOD / 2) tck = 1'b0;
    endtask

    // One whole test sequence from TEST rising, checking SEL in every step
    // and the word on TDO, state 0 first
    task automatic run_sequence(input string name);
        logic [8:0] word;
        logic [8:0] expected;

        for (int state = 0; state < 9; state++)
            expected[state] = state < 8 && state != FAILING;

        test = 1'b1;
        #(TCK_PERIOD / 4);
        expect_outputs(en ? 8'b1 << dly : 8'b0, 1'b0, {name, ", before the first edge"});

        for (int state = 0; state < 9; state++) begin
            tck_cycle();
            #(TCK_PERIOD / 4);
            expect_outputs(state < 8 ? 8'b1 << state : 8'b0, 1'b0,
                           $sformatf("%s, step of state %0d", name, state));
            #(TCK_PERIOD / 4);
        end

        for (int bit_index = 0; bit_index < 9; bit_index++) begin
            tck_cycle();
            #(TCK_PERIOD / 4);
            word[bit_index] = tdo;
            if (sel !== 8'b0) begin
                failures++;
                $display("fail %s: SEL %b while shifting bit %0d", name, sel, bit_index);
            end
            #(TCK_PERIOD / 4);
        end
        if (word !== expected) begin
            failures++;
            $display("fail %s: TDO word %b, expected %b (state 0 at the right)",
                     name, word, expected);
        end

        for (int cycle = 0; cycle < 4; cycle++) begin
            tck_cycle();
            #(TCK_PERIOD / 4);
            expect_outputs(8'b0, 1'b0, $sformatf("%s, hold cycle %0d", name, cycle));
            #(TCK_PERIOD / 4);
        end
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    initial begin
        dly  = 3'd0;
        en   = 1'b0;
        test = 1'b0;
        tck  = 1'b0;
        flag = 1'b0;
        #(TCK_PERIOD);

        // decoder, every DLY and EN, with TCK running
        for (int enable = 0; enable < 2; enable++) begin
            for (int code = 0; code < 8; code++) begin
                dly = code[2:0];
                en  = enable[0];
                tck_cycle();
                #(TCK_PERIOD / 4);
                expect_outputs(en ? 8'b1 << dly : 8'b0, 1'b0,
                               $sformatf("decoder, DLY %0d EN %0d", code, enable));
            end
        end

        // whole sequence
        dly = 3'd6;
        en  = 1'b1;
        run_sequence("first sequence");

        // TEST falls, the decoder is back at once
        test = 1'b0;
        #(TCK_PERIOD / 4);
        expect_outputs(8'b1 << 6, 1'b0, "after TEST fell");

        // TEST falls in the middle of the taps, then a whole sequence again
        test = 1'b1;
        for (int state = 0; state < 4; state++)
            tck_cycle();
        #(TCK_PERIOD / 4);
        test = 1'b0;
        #(TCK_PERIOD / 4);
        expect_outputs(8'b1 << 6, 1'b0, "TEST fell during state 3");
        tck_cycle();
        en = 1'b0;
        #(TCK_PERIOD / 4);
        run_sequence("sequence after an interrupted one");

        // TEST falls while the word is shifted out
        test = 1'b0;
        #(TCK_PERIOD);
        test = 1'b1;
        for (int cycle = 0; cycle < 12; cycle++)
            tck_cycle();
        test = 1'b0;
        #(TCK_PERIOD / 4);
        expect_outputs(8'b0, 1'b0, "TEST fell during the shift, EN low");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
