// ---------------------------------------------------------------------------
// seqtb.sv  self-checking bench of the test-mode sequencer
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module seqtb;

    localparam time PERIOD     = 1000;   // 1 MHz chop clock
    localparam int  HOLD       = 64;     // chop cycles a code
    localparam int  CODES      = 6;
    localparam int  MAX_CYCLES = 8000;   // watchdog
    localparam int  MAX_PRINTS = 40;

    // inputs start unknown and are driven at 1 ns: an initial value given
    // at the declaration makes no negedge, so the clear would be missed
    logic       clk;
    logic       en;
    logic       test;
    logic [2:0] gin;
    logic [2:0] gout;
    logic       lsel;
    logic       strobe;

    reapia_seq dut (.clk, .en, .test, .gin, .gout, .lsel, .strobe);

    initial begin
        $timeformat(-9, 0, " ns", 0);
        #1;
        clk  = 1'b0;
        en   = 1'b0;
        test = 1'b0;
        gin  = 3'd0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    int unsigned cycle    = 0;
    int unsigned checks   = 0;
    int unsigned failures = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= MAX_PRINTS)
            $display("FAIL t=%0t cycle %0d: %s", $time, cycle, what);
    endtask

    // ---- reference model ---------------------------------------------------
    // The specification as a count: the number of chop-clock rising edges seen
    // with en and test both high since either was last low. lsel rises at the
    // second; from there each code lasts HOLD edges, strobe marks the last
    // cycle of each, and code 5 stays after the sixth strobe.
    int unsigned since_high = 0;

    always @(negedge en or negedge test)
        since_high = 0;

    always @(posedge clk) begin
        cycle++;
        if (en === 1'b1 && test === 1'b1)
            since_high++;
        if (cycle > MAX_CYCLES)
            $fatal(1, "seqtb: watchdog, more than %0d cycles", MAX_CYCLES);
    end

    function automatic logic [4:0] expected();
        int unsigned n;
        if (!(en && test) || since_high < 2)
            return {gin, 1'b0, 1'b0};
        n = since_high - 2;
        if (n >= CODES * HOLD)
            return {3'd5, 1'b1, 1'b0};
        return {3'(n / HOLD), 1'b1, 1'((n % HOLD) == HOLD - 1)};
    endfunction

    // ---- checks against the model, twice a cycle --------------------------
    // Stimulus moves 250 or 750 ns after a rising edge; outputs are read
    // 100 ns after each rising edge and 100 ns before the next.
    task automatic compare();
        logic [4:0] want;
        want = expected();
        checks++;
        if ({gout, lsel, strobe} !== want)
            fail($sformatf("gout %b lsel %b strobe %b, model %b %b %b (en %b test %b gin %b)",
                           gout, lsel, strobe, want[4:2], want[1], want[0], en, test, gin));
    endtask

    always @(posedge clk) begin
        #(PERIOD / 10) compare();
        #(PERIOD * 8 / 10) compare();
    end

    // ---- outputs move only at a clock edge or an input change --------------
    time last_edge  = 0;
    time last_input = 0;

    always @(posedge clk) last_edge = $time;
    always @(en or test or gin) last_input = $time;

    always @(gout or lsel or strobe)
        if ($time != 0 && $time != last_edge && $time != last_input)
            fail("an output moved away from any clock edge or input change");

    // ---- sleep: no gated edge, no output change ------------------------------
    int unsigned sleep_moves = 0;
    logic        sleep_watch = 1'b0;

    always @(posedge dut.gclk)
        if (en !== 1'b1)
            fail("gated clock rose while en is low");

    always @(gout or lsel or strobe)
        if (sleep_watch)
            sleep_moves++;

    // ---- run log: strobes and code changes, counted from lsel's rise ---------
    int unsigned lsel_cycles = 0;
    int unsigned strobes_at[$];
    int unsigned changes_at[$];
    logic [2:0]  last_gout = 3'd0;

    always @(posedge clk) begin
        #(PERIOD / 10);
        if (lsel === 1'b1) begin
            if (lsel_cycles > 0 && gout !== last_gout)
                changes_at.push_back(lsel_cycles);
            if (strobe === 1'b1)
                strobes_at.push_back(lsel_cycles);
            lsel_cycles++;
        end else begin
            lsel_cycles = 0;
        end
        last_gout = gout;
    end

    task automatic clear_log();
        strobes_at.delete();
        changes_at.delete();
    endtask

    // strobes and code changes of a complete run of six codes
    task automatic check_full_run(input string name);
        if (strobes_at.size() != CODES)
            fail($sformatf("%s: %0d strobes, not %0d", name, strobes_at.size(), CODES));
        if (changes_at.size() != CODES - 1)
            fail($sformatf("%s: %0d code changes, not %0d", name, changes_at.size(), CODES - 1));
        foreach (strobes_at[i])
            if (strobes_at[i] != (i + 1) * HOLD - 1)
                fail($sformatf("%s: strobe %0d in cycle %0d of the run, not %0d",
                               name, i, strobes_at[i], (i + 1) * HOLD - 1));
        foreach (changes_at[i])
            if (changes_at[i] != (i + 1) * HOLD)
                fail($sformatf("%s: code change %0d at cycle %0d of the run, not %0d",
                               name, i, changes_at[i], (i + 1) * HOLD));
        checks++;
    endtask

    // ---- stimulus helpers -----------------------------------------------------
    // after(n): n rising edges, then 250 ns into the high phase
    task automatic after(input int n);
        repeat (n) @(posedge clk);
        #(PERIOD / 4);
    endtask

    // late(n): n rising edges, then 750 ns, in the low phase
    task automatic late(input int n);
        repeat (n) @(posedge clk);
        #(PERIOD * 3 / 4);
    endtask

    task automatic expect_outputs(input logic [2:0] g, input logic l, input logic s,
                                  input string what);
        checks++;
        if ({gout, lsel, strobe} !== {g, l, s})
            fail($sformatf("%s: gout %b lsel %b strobe %b, want %b %b %b",
                           what, gout, lsel, strobe, g, l, s));
    endtask

    // ---- scenarios -------------------------------------------------------------
    initial begin
        after(3);

        // pass-through of every gin value, test low, enabled and asleep
        en = 1'b1;
        for (int g = 0; g < 8; g++) begin
            gin = 3'(g);
            after(3);
            expect_outputs(3'(g), 1'b0, 1'b0, "pass-through, en high");
        end
        en = 1'b0;
        for (int g = 7; g >= 0; g--) begin
            gin = 3'(g);
            after(2);
            expect_outputs(3'(g), 1'b0, 1'b0, "pass-through, en low");
        end

        // entry and a complete run, gin moving all the while
        en   = 1'b1;
        gin  = 3'd6;
        after(4);
        clear_log();
        test = 1'b1;
        after(1);
        expect_outputs(3'd6, 1'b0, 1'b0, "entry, first gated edge");
        after(1);
        expect_outputs(3'd0, 1'b1, 1'b0, "entry, second gated edge");
        for (int k = 0; k < CODES * HOLD + 100; k += 37) begin
            gin = 3'(k);
            after(37);
        end
        check_full_run("first run");
        expect_outputs(3'd5, 1'b1, 1'b0, "hold after the last code");

        // exit from the hold
        gin  = 3'd2;
        test = 1'b0;
        #1 expect_outputs(3'd2, 1'b0, 1'b0, "exit");
        after(5);

        // test dropped mid-code (code 2, cycle 30), then raised again
        gin  = 3'd7;
        test = 1'b1;
        after(2 * HOLD + 30);
        expect_outputs(3'd2, 1'b1, 1'b0, "before the test drop");
        test = 1'b0;
        #1 expect_outputs(3'd7, 1'b0, 1'b0, "test dropped mid-code");
        after(3);
        clear_log();
        test = 1'b1;
        after(CODES * HOLD + 10);
        check_full_run("run after the test drop");

        // interrupted test: en low mid-code for 40 cycles, test held high
        test = 1'b0;
        after(2);
        gin  = 3'd3;
        test = 1'b1;
        after(3 * HOLD + 10);
        expect_outputs(3'd3, 1'b1, 1'b0, "before the interruption");
        gin = 3'd6;
        en  = 1'b0;
        #1 expect_outputs(3'd6, 1'b0, 1'b0, "en dropped mid-code");
        late(1);
        sleep_moves = 0;
        sleep_watch = 1'b1;
        after(20);
        test = 1'b0;
        after(5);
        test = 1'b1;
        after(15);
        sleep_watch = 1'b0;
        if (sleep_moves != 0)
            fail($sformatf("%0d output changes while en is low", sleep_moves));
        checks++;
        clear_log();
        #(PERIOD / 2);
        en = 1'b1;
        after(1);
        expect_outputs(3'd6, 1'b0, 1'b0, "re-enable, first gated edge");
        after(1);
        expect_outputs(3'd0, 1'b1, 1'b0, "re-enable, second gated edge: code 0");
        after(CODES * HOLD + 10);
        check_full_run("run after the re-enable");

        // en low for 100 ns inside a high phase: the state clears although
        // the gated clock keeps running
        test = 1'b0;
        after(2);
        test = 1'b1;
        after(HOLD + 5);
        expect_outputs(3'd1, 1'b1, 1'b0, "before the short en pulse");
        en = 1'b0;
        #100 en = 1'b1;
        clear_log();
        after(CODES * HOLD + 5);
        check_full_run("run after a 100 ns en pulse");

        // en and test rising together, en in the low phase of the clock
        en   = 1'b0;
        test = 1'b0;
        late(4);
        en   = 1'b1;
        test = 1'b1;
        clear_log();
        after(CODES * HOLD + 5);
        check_full_run("run with en and test together");

        // test already high while asleep, then enable
        en = 1'b0;
        after(5);
        gin = 3'd4;
        after(5);
        clear_log();
        en = 1'b1;
        after(1);
        expect_outputs(3'd4, 1'b0, 1'b0, "enable in test, first gated edge");
        after(CODES * HOLD + 5);
        check_full_run("run from an enable in test");

        en   = 1'b0;
        test = 1'b0;
        after(3);

        $display("cycles = %0d", cycle);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
