// ============================================================================
// ttd_ctrl_reset_tb.sv    Reset test: no unknown output after TEST low
// ============================================================================

`timescale 1ns / 1ps

module ttd_ctrl_reset_tb;

    localparam real TCK_PERIOD = 100.0;

    logic [2:0] dly;
    logic       en;
    logic       tck;
    logic       flag;

    // Part a powers up with TEST low, as the pin table asks. Part b powers
    // up with TEST high, so its sequencer starts unknown, and TEST then falls.
    logic       test_a;
    logic       test_b;
    logic [7:0] sel_a;
    logic [7:0] sel_b;
    logic       tdo_a;
    logic       tdo_b;

    int unknown_outputs = 0;

    ttd_ctrl part_a (
        .DLY (dly), .EN (en), .TEST (test_a), .TCK (tck), .FLAG (flag),
        .SEL (sel_a), .TDO (tdo_a)
    );

    ttd_ctrl part_b (
        .DLY (dly), .EN (en), .TEST (test_b), .TCK (tck), .FLAG (flag),
        .SEL (sel_b), .TDO (tdo_b)
    );

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic count_unknown(input logic [7:0] sel, input logic tdo, input string where);
        if ($isunknown(sel) || $isunknown(tdo)) begin
            unknown_outputs++;
            $display("unknown output %s: SEL %b TDO %b", where, sel, tdo);
        end
    endtask

    task automatic tck_cycle;
        #(TCK_PERIOD / 2) tck = 1'b1;
        #(TCK_PERIOD / 2) tck = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    initial begin
        dly    = 3'd3;
        en     = 1'b1;
        tck    = 1'b0;
        flag   = 1'b1;
        test_a = 1'b0;
        test_b = 1'b1;
        #(TCK_PERIOD / 4);
        count_unknown(sel_a, tdo_a, "at power-up with TEST low");

        test_b = 1'b0;
        #(TCK_PERIOD / 4);
        count_unknown(sel_b, tdo_b, "after TEST fell from power-up");

        // TCK runs with TEST low, then every code
        for (int code = 0; code < 16; code++) begin
            dly = code[2:0];
            en  = code[3];
            tck_cycle();
            #(TCK_PERIOD / 4);
            count_unknown(sel_a, tdo_a, $sformatf("part a, code %0d", code));
            count_unknown(sel_b, tdo_b, $sformatf("part b, code %0d", code));
        end

        // a whole sequence and its hold, from the cleared state
        test_a = 1'b1;
        test_b = 1'b1;
        for (int cycle = 0; cycle < 24; cycle++) begin
            tck_cycle();
            #(TCK_PERIOD / 4);
            count_unknown(sel_a, tdo_a, $sformatf("part a, sequence cycle %0d", cycle));
            count_unknown(sel_b, tdo_b, $sformatf("part b, sequence cycle %0d", cycle));
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
