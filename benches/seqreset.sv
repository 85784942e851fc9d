// ---------------------------------------------------------------------------
// seqreset.sv  reset test of the test-mode sequencer
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module seqreset;

    localparam time PERIOD  = 1000;   // 1 MHz chop clock
    localparam int  UNKNOWN = 4;      // cycles with every input unknown
    localparam int  RESET   = 4;      // cycles in reset
    localparam int  RELEASE = 140;    // cycles after release: entry, codes 0 and 1
    localparam int  DUTS    = 3;

    // every input starts unknown, the clock too
    logic             clk;
    logic [2:0]       gin;
    logic [DUTS-1:0]  en;
    logic [DUTS-1:0]  test;
    logic [DUTS-1:0][2:0] gout;
    logic [DUTS-1:0]      lsel;
    logic [DUTS-1:0]      strobe;

    // reset by both low, by test low, by en low
    for (genvar i = 0; i < DUTS; i++) begin : duts
        reapia_seq dut (.clk, .en(en[i]), .test(test[i]), .gin,
                        .gout(gout[i]), .lsel(lsel[i]), .strobe(strobe[i]));
    end

    int unsigned samples  = 0;
    int unsigned unknowns = 0;
    logic        watch    = 1'b0;

    // every output bit, four times a cycle once reset is applied; bits are
    // read from a packed copy, as Icarus 13 reported a known bit of an
    // unpacked array element, selected by a variable, as unknown
    logic [4:0] outputs;

    always begin
        #(PERIOD / 4);
        if (watch)
            for (int i = 0; i < DUTS; i++) begin
                samples++;
                outputs = {gout[i], lsel[i], strobe[i]};
                for (int b = 0; b < 5; b++)
                    if ($isunknown(outputs[b])) begin
                        unknowns++;
                        $display("UNKNOWN t=%0t: dut %0d gout lsel strobe = %b", $time, i, outputs);
                    end
            end
    end

    int unsigned strobes = 0;

    always @(posedge strobe[0]) strobes++;

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // unknown state: clock and inputs unknown, then the clock runs with
        // en, test and gin still unknown
        #(PERIOD * 3 / 2);
        clk = 1'b0;
        fork
            forever #(PERIOD / 2) clk = ~clk;
        join_none
        repeat (UNKNOWN) @(posedge clk);

        // reset, the other inputs known
        #(PERIOD / 8);
        en   = 3'b010;
        test = 3'b100;
        gin  = 3'd5;
        #1 watch = 1'b1;
        repeat (RESET) @(posedge clk);

        // release, gin moving
        #(PERIOD / 4);
        en   = 3'b111;
        test = 3'b111;
        for (int k = 0; k < RELEASE; k += 7) begin
            gin = 3'(k);
            repeat (7) @(posedge clk);
            #(PERIOD / 4);
        end
        watch = 1'b0;

        // a run that never started would pass the checks above
        if (lsel !== 3'b111 || strobes != 2)
            $fatal(1, "seqreset: lsel %b and %0d strobes after release, not 111 and 2",
                   lsel, strobes);

        $display("samples = %0d", samples);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
