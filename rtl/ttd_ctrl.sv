// ============================================================================
// ttd_ctrl.sv    Delay decoder and production test sequencer
// ============================================================================

`timescale 1ns / 1ps

module ttd_ctrl (
    input  logic [2:0] DLY,
    input  logic       EN,
    input  logic       TEST,
    input  logic       TCK,
    input  logic       FLAG,
    output logic [7:0] SEL,
    output logic       TDO
);

    // ------------------------------------------------------------------------
    // Sequencer steps
    // ------------------------------------------------------------------------

    localparam logic [4:0] IDLE      = 5'd0;
    localparam logic [4:0] FIRST_TAP = 5'd1;
    localparam logic [4:0] LAST_TAP  = 5'd8;
    localparam logic [4:0] ALL_OFF   = 5'd9;
    localparam logic [4:0] FIRST_BIT = 5'd10;
    localparam logic [4:0] LAST_BIT  = 5'd18;
    localparam logic [4:0] HOLD      = 5'd19;

    logic [4:0] step;
    logic [8:0] result;

    // TEST clears the sequencer asynchronously through a copy made in
    // always_comb. That copy is written once at time zero, after the flops
    // have started, so a TEST held low from power-up also clears them in
    // simulation, where a level with no falling edge would leave them unknown.
    logic clear_n;
    always_comb clear_n = TEST;

    always_ff @(posedge TCK or negedge clear_n) begin
        if (!clear_n) begin
            step   <= IDLE;
            result <= '0;
        end else begin
            if (step != HOLD)
                step <= step + 5'd1;

            // flags in, then out through bit 0
            if (step >= FIRST_TAP && step <= ALL_OFF)
                result <= {FLAG, result[8:1]};
            else if (step >= FIRST_BIT && step <= LAST_BIT)
                result <= {1'b0, result[8:1]};
        end
    end

    // ------------------------------------------------------------------------
    // Tap select and serial out
    // ------------------------------------------------------------------------

    logic running;
    assign running = step != IDLE;

    always_comb begin
        if (!running)
            SEL = EN ? 8'b1 << DLY : 8'b0;
        else if (step <= LAST_TAP)
            SEL = 8'b1 << (step - FIRST_TAP);
        else
            SEL = 8'b0;
    end

    assign TDO = running && step >= FIRST_BIT && step <= LAST_BIT ? result[0] : 1'b0;

endmodule
