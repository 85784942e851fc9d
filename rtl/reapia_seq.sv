// ---------------------------------------------------------------------------
// reapia_seq.sv  test-mode sequencer of REAPIA
// ---------------------------------------------------------------------------
module reapia_seq (
    input  logic       clk,
    input  logic       en,
    input  logic       test,
    input  logic [2:0] gin,
    output logic [2:0] gout,
    output logic       lsel,
    output logic       strobe
);

    localparam logic [2:0] LAST_CODE = 3'd5;
    localparam logic [5:0] LAST_TICK = 6'd63;

    // clock gate, latch open while clk is low
    logic en_held;
    logic gclk;

    always_latch
        if (!clk)
            en_held = en;

    assign gclk = clk & en_held;

    // state clears while en or test is low, and leaves reset on the second
    // gated edge after both are high
    logic       arst_n;
    logic [1:0] release_sync;
    logic       run;

    assign arst_n = en & test;

    always_ff @(posedge gclk or negedge arst_n)
        if (!arst_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};

    assign run = release_sync[1];

    // code and cycle count; the count stops on the last cycle of the last
    // code, so gout holds that code with no decoding behind it (a separate
    // done code, decoded back to 5, made gout pass 7, 6 and 4 there)
    logic [2:0] code;
    logic [5:0] tick;
    logic       last;

    assign last = (code == LAST_CODE) && (tick == LAST_TICK);

    always_ff @(posedge gclk or negedge arst_n)
        if (!arst_n) begin
            code   <= 3'd0;
            tick   <= 6'd0;
            strobe <= 1'b0;
        end else if (run) begin
            strobe <= (tick == LAST_TICK - 6'd1);
            if (!last) begin
                tick <= tick + 6'd1;
                if (tick == LAST_TICK)
                    code <= code + 3'd1;
            end
        end

    // outputs
    assign lsel = run;
    assign gout = run ? code : gin;

endmodule
