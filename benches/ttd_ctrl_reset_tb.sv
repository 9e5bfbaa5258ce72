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

    // Part c powers up with TEST low as a static level, as a DC source
    // gives through a d_cosim bridge, so no edge reaches the clear. TCK idles
    // until TEST rises, and FLAG reads a healthy part.
    logic [2:0] dly_c  = 3'd2;
    logic       en_c   = 1'b1;
    logic       test_c = 1'b0;
    logic       tck_c  = 1'b0;
    logic       flag_c;
    logic [7:0] sel_c;
    logic       tdo_c;
    logic       part_c_done = 1'b0;

    int unknown_outputs = 0;
    int failures        = 0;

    ttd_ctrl part_a (
        .DLY (dly), .EN (en), .TEST (test_a), .TCK (tck), .FLAG (flag),
        .SEL (sel_a), .TDO (tdo_a)
    );

    ttd_ctrl part_b (
        .DLY (dly), .EN (en), .TEST (test_b), .TCK (tck), .FLAG (flag),
        .SEL (sel_b), .TDO (tdo_b)
    );

    ttd_ctrl part_c (
        .DLY (dly_c), .EN (en_c), .TEST (test_c), .TCK (tck_c), .FLAG (flag_c),
        .SEL (sel_c), .TDO (tdo_c)
    );

    // window comparator of a healthy part
    always @(sel_c)
        flag_c <= #2 sel_c != 8'b0 && (sel_c & (sel_c - 8'd1)) == 8'b0;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic count_unknown(input logic [7:0] sel, input logic tdo, input string where);
        if ($isunknown(sel) || $isunknown(tdo)) begin
            unknown_outputs++;
            $display("unknown output %s: SEL %b TDO %b", where, sel, tdo);
        end
    endtask

    task automatic expect_sel(input logic [7:0] want, input string where);
        if (sel_c !== want) begin
            failures++;
            $display("fail part c, %s: SEL %b, expected %b", where, sel_c, want);
        end
    endtask

    task automatic tck_cycle;
        #(TCK_PERIOD / 2) tck = 1'b1;
        #(TCK_PERIOD / 2) tck = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    // Part c: TEST rises at 200 ns, then 21 TCK periods from 230 ns run the
    // whole test and its hold. The word is read state 0 first.
    initial begin
        string word;
        string expected;

        #100;
        count_unknown(sel_c, tdo_c, "part c, TEST low, TCK idle");
        expect_sel(8'b1 << 2, "TEST low, TCK idle");

        #100 test_c = 1'b1;
        #15;
        count_unknown(sel_c, tdo_c, "part c, TEST high, before the first edge");
        expect_sel(8'b1 << 2, "TEST high, before the first edge");

        #15;
        word     = "";
        expected = "111111110";
        for (int edge_count = 1; edge_count <= 21; edge_count++) begin
            tck_c = 1'b1;
            #(TCK_PERIOD / 4);
            count_unknown(sel_c, tdo_c, $sformatf("part c, TCK edge %0d", edge_count));
            if (edge_count <= 8)
                expect_sel(8'b1 << (edge_count - 1), $sformatf("TCK edge %0d", edge_count));
            else
                expect_sel(8'b0, $sformatf("TCK edge %0d", edge_count));
            if (edge_count >= 10 && edge_count <= 18)
                word = {word, $sformatf("%b", tdo_c)};
            #(TCK_PERIOD / 4) tck_c = 1'b0;
            #(TCK_PERIOD / 2);
        end
        if (word != expected) begin
            failures++;
            $display("fail part c: TDO word %s, expected %s", word, expected);
        end
        part_c_done = 1'b1;
    end

    // Parts a and b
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

        wait (part_c_done);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
