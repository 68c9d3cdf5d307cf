`timescale 1ns / 1ps

// Self-checking bench of lo_align_ctrl around a model of the comparator's decision
module ctrl_logic_tb;

    localparam real Period = 2.0;
    localparam int Bits = 5;
    localparam int LastCode = 31;
    localparam int Latency = 3;
    localparam int DoneClocks = 58;
    localparam int SearchClocks = DoneClocks - Latency;
    localparam int Printed = 20;

    // Steered path's advance and detector offset in trim LSBs
    localparam real HalfLsb = 0.5;
    localparam real AdvanceLow = -6.0;
    localparam real AdvanceSpan = 43.0;
    localparam real OffsetSpan = 20.0;

    logic       clk = 1'b0;
    logic       reset_n;
    logic       enable = 1'b0;
    logic       dec;
    logic [3:0] coarse = '0;
    logic       swap, hold_a, hold_b, strobe, cal_en, done;
    logic [4:0] trim;
    logic [3:0] coarse_eff;

    lo_align_ctrl dut (.*);

    always #(Period / 2) clk = ~clk;

    // Random numbers
    int seed = 1;

    function automatic int below(int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    // The centre of one of 2^32 steps. With the advance's range above, advance + HalfLsb then never
    // lands on a whole code, where the nearest code would be a tie.
    function automatic real uniform();
        return ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    endfunction

    task automatic wait_clocks(int clocks);
        repeat (clocks) @(posedge clk);
    endtask

    // reset_n, enable and coarse change at a random phase, but at least 50 ps away from a rising
    // edge. The synchronisers have no delay in simulation, and an input changing on the edge
    // itself would be taken in an order that the simulator chooses.
    task automatic random_phase();
        @(posedge clk);
        #(0.05 + (Period - 0.1) * uniform());
    endtask

    // Failures
    int failures = 0;

    task automatic fail(string what);
        failures++;
        if (failures <= Printed)
            $display("error at %0.3f ns: %s", $realtime, what);
        else if (failures == Printed + 1)
            $display("further failures are counted but not printed");
    endtask

    // Comparator model
    // dec is 1 while the steered path is still ahead of the reference path, whose half-LSB element
    // delays it, at the trial code. The controller keeps a bit on dec = 1, so a correct search
    // ends on the code nearest the advance.
    real advance = 0.0;
    real offset = 0.0;
    real held_a = 0.0;
    real held_b = 0.0;

    function automatic real detector(logic swapped, logic [4:0] code);
        real residue;
        residue = advance + HalfLsb - code;
        return swapped ? offset - residue : offset + residue;
    endfunction

    // Each hold follows the detector while its control is high, as the trim and swap stood
    // before the edge, and keeps the last value.
    always @(posedge clk) begin
        if (hold_a === 1'b1) held_a = detector(swap, trim);
        if (hold_b === 1'b1) held_b = detector(swap, trim);
    end

    // The comparator decides within 0.2 ns of the strobe, unless an abort has dropped it by then,
    // and the latch keeps dec until the next decision. The new level reaches the controller up to
    // 3.5 ns after strobe, past the next edge, because the controller gives the strobe's path into
    // the core, the comparator and dec's way back two clocks.
    always @(posedge strobe) begin : latch
        logic decision;
        real  delay;
        delay = 0.2 + 3.3 * uniform();
        #0.2;
        if (strobe === 1'b1) begin
            decision = held_a > held_b;
            #(delay - 0.2);
            dec = decision;
        end
    end

    // Checker state
    int         strobes = 0;
    logic [4:0] decided = '0;
    logic       window = 1'b0;
    logic       deciding = 1'b0;
    logic [4:0] window_trim;
    logic       strobe_last = 1'b0;
    logic       swap_last = 1'b0;
    logic       hold_a_last = 1'b0;
    logic       hold_b_last = 1'b0;
    int         swap_clocks = 0;
    int         hold_a_clocks = 0;
    int         hold_b_clocks = 0;
    logic [3:0] coarse_eff_last = '0;
    int         keeps[Bits];
    int         clears[Bits];
    int         resets_in_search = 0;
    int         drops_in_search = 0;
    int         coarse_in_search = 0;

    // Input counters
    // Enable stays at each level for at least one clock more than the synchroniser latency, so
    // the counters below see every change of it as the controller does. A reset of any length
    // restarts them.
    logic       checking = 1'b0;
    logic       reset_seen = 1'b1;
    logic       quiet = 1'b1;
    logic       searching = 1'b0;
    string      quiet_reason = "reset_n low";
    int         run_clocks = 0;
    int         low_clocks = 0;
    int         phase = 0;
    logic       dec_at_edge;
    logic [3:0] coarse_seen[4] = '{4'd0, 4'd0, 4'd0, 4'd0};

    always @(negedge reset_n) begin
        if (searching && done !== 1'b1) resets_in_search++;
        reset_seen = 1'b1;
        quiet = 1'b1;
        searching = 1'b0;
        quiet_reason = "reset_n low";
        #0.01;
        if ({swap, hold_a, hold_b, strobe, cal_en, done, trim, coarse_eff} !== '0)
            fail("outputs not 0 once reset_n fell");
    end

    always @(posedge clk) begin
        if (!reset_n) begin
            run_clocks = 0;
            low_clocks = 0;
        end else if (reset_seen) begin
            reset_seen = 1'b0;
            run_clocks = enable ? 1 : 0;
            low_clocks = enable ? 0 : 1;
            quiet_reason = "after reset";
        end else if (enable) begin
            run_clocks++;
            low_clocks = 0;
        end else begin
            run_clocks = 0;
            low_clocks++;
        end

        if (run_clocks == Latency) begin
            searching = 1'b1;
            quiet = 1'b0;
            phase = 0;
            strobes = 0;
            decided = '0;
        end else if (searching) begin
            phase++;
        end

        if (low_clocks >= Latency) begin
            if (!quiet) quiet_reason = $sformatf("%0d clocks after enable fell", Latency);
            quiet = 1'b1;
            searching = 1'b0;
        end

        dec_at_edge = dec;
        for (int index = 3; index > 0; index--) coarse_seen[index] = coarse_seen[index - 1];
        coarse_seen[0] = coarse;
    end

    // Sequence checks, between edges
    function automatic logic torn(logic [3:0] value);
        for (int index = 0; index < 3; index++)
            if (coarse_seen[index] === coarse_seen[index + 1] && value === coarse_seen[index])
                return 1'b0;
        return 1'b1;
    endfunction

    always @(negedge clk) if (checking) begin
        logic [4:0] trial;
        int         position;

        // Holds and swap
        if (hold_a === 1'b1 && hold_b === 1'b1)
            fail("hold_a and hold_b high together");
        if (hold_a === 1'b1 && swap !== 1'b0)
            fail("hold_a high with swap high");
        if (hold_b === 1'b1 && swap !== 1'b1)
            fail("hold_b high with swap low");
        if (strobe === 1'b1 && (hold_a === 1'b1 || hold_b === 1'b1))
            fail("strobe high while a hold tracks");

        // Hold windows
        // A hold opens once the equalizing clock after a swap edge is over and tracks for 3
        // clocks. Only an abort may close it early.
        if (!quiet && hold_a_last === 1'b1 && hold_a !== 1'b1 && hold_a_clocks != 3)
            fail($sformatf("hold_a tracked for %0d clocks, 3 expected", hold_a_clocks));
        if (!quiet && hold_b_last === 1'b1 && hold_b !== 1'b1 && hold_b_clocks != 3)
            fail($sformatf("hold_b tracked for %0d clocks, 3 expected", hold_b_clocks));
        swap_clocks = swap === swap_last ? swap_clocks + 1 : 1;
        hold_a_clocks = hold_a === 1'b1 ? hold_a_clocks + 1 : 0;
        hold_b_clocks = hold_b === 1'b1 ? hold_b_clocks + 1 : 0;
        if (hold_a_clocks == 1 && swap_clocks < 2)
            fail("hold_a opened in the clock of a swap edge");
        if (hold_b_clocks == 1 && swap_clocks < 2)
            fail("hold_b opened in the clock of a swap edge");

        // Idle
        if (quiet) begin
            window = 1'b0;
            if ({swap, hold_a, hold_b, strobe, cal_en, done, trim, coarse_eff} !== '0)
                fail($sformatf("outputs not 0 %s: cal_en %b, done %b, trim %b, coarse_eff %b",
                               quiet_reason, cal_en, done, trim, coarse_eff));
        end

        // Start, done and the clocks between
        if (searching) begin
            if (cal_en !== (phase < SearchClocks))
                fail($sformatf("cal_en %b at clock %0d after reset release or enable rise",
                               cal_en, phase + Latency));
            if (done !== (phase >= SearchClocks))
                fail($sformatf("done %b at clock %0d after reset release or enable rise, %0d expected",
                               done, phase + Latency, DoneClocks));
            if (phase >= SearchClocks && {swap, hold_a, hold_b, strobe} !== '0)
                fail("swap, a hold or strobe high after done");
        end

        // Strobes and decisions
        if (searching && strobe === 1'b1 && strobe_last !== 1'b1) begin
            strobes++;
            if (strobes > Bits) fail($sformatf("strobe %0d in one search", strobes));
        end
        if (searching && phase == SearchClocks && strobes != Bits)
            fail($sformatf("%0d strobes before done, %0d expected", strobes, Bits));

        // A bit is decided on the edge a clock after its strobe falls
        if (!searching) deciding = 1'b0;
        if (deciding) begin
            deciding = 1'b0;
            position = Bits - strobes;
            decided[position] = dec_at_edge;
            if (dec_at_edge) keeps[position]++;
            else             clears[position]++;
            if (trim[position] !== dec_at_edge)
                fail($sformatf("trim[%0d] took %b on dec %b", position, trim[position], dec_at_edge));
        end
        if (searching && strobe_last === 1'b1 && strobe !== 1'b1 && strobes <= Bits)
            deciding = 1'b1;

        // Trim from a bit's first hold to its decision
        if (window && ((strobe_last === 1'b1 && strobe !== 1'b1) || (swap_last === 1'b1 && swap !== 1'b1)))
            window = 1'b0;
        if (window && trim !== window_trim)
            fail($sformatf("trim moved from %b to %b between a hold and its decision", window_trim, trim));
        if (searching && !window && hold_a === 1'b1) begin
            window = 1'b1;
            window_trim = trim;
            trial = strobes < Bits ? decided | (5'b10000 >> strobes) : decided;
            if (trim !== trial)
                fail($sformatf("trial code %b at the first hold, %b expected", trim, trial));
        end

        // coarse_eff
        // After done, coarse_eff follows coarse once it has been steady for four edges, and in
        // between keeps its value or takes one that two edges in a row sampled.
        if (done !== 1'b1 && coarse_eff !== '0)
            fail($sformatf("coarse_eff %b before done", coarse_eff));
        if (done === 1'b1) begin
            if (coarse_seen[0] === coarse && coarse_seen[1] === coarse && coarse_seen[2] === coarse
                    && coarse_seen[3] === coarse) begin
                if (coarse_eff !== coarse)
                    fail($sformatf("coarse_eff %b with coarse steady at %b", coarse_eff, coarse));
            end else if (coarse_eff !== coarse_eff_last && torn(coarse_eff)) begin
                fail($sformatf("coarse_eff took %b, which coarse never held for two edges", coarse_eff));
            end
        end

        strobe_last = strobe;
        swap_last = swap;
        hold_a_last = hold_a;
        hold_b_last = hold_b;
        coarse_eff_last = coarse_eff;
    end

    // Disturbances that landed in a search
    always @(negedge enable) if (searching && done !== 1'b1) drops_in_search++;
    always @(coarse) if (searching && done !== 1'b1) coarse_in_search++;

    // Cases
    int cases = 0;
    int cases_asked;

    function automatic int nearest_code(real value);
        int code;
        code = int'($floor(value + 0.5));
        return code < 0 ? 0 : code > LastCode ? LastCode : code;
    endfunction

    task automatic await_done();
        for (int clocks = 0; clocks < DoneClocks + 8 && done !== 1'b1; clocks++) @(negedge clk);
        if (done !== 1'b1) fail($sformatf("no done within %0d clocks", DoneClocks + 8));
    endtask

    task automatic run_case(int kind);
        int expected;

        advance = AdvanceLow + AdvanceSpan * uniform();
        offset = OffsetSpan * (uniform() - 0.5);
        expected = nearest_code(advance);

        random_phase();
        coarse = below(16);
        random_phase();
        enable = 1'b1;

        // Reset, from before the start to after done
        if (kind == 1) begin
            wait_clocks(below(DoneClocks + 8));
            random_phase();
            reset_n = 1'b0;
            wait_clocks(below(4));
            random_phase();
            reset_n = 1'b1;
        end

        // Enable dropped mid-search and raised again
        if (kind == 2) begin
            wait_clocks(Latency + below(SearchClocks));
            random_phase();
            enable = 1'b0;
            wait_clocks(Latency + 1 + below(4));
            random_phase();
            enable = 1'b1;
        end

        // Coarse changed during the search
        if (kind == 3) begin
            wait_clocks(Latency + below(SearchClocks));
            random_phase();
            coarse = below(16);
        end

        await_done();
        wait_clocks(1 + below(3));
        if (trim !== expected)
            fail($sformatf("code %0d for an advance of %0.4f LSB, %0d expected", trim, advance, expected));
        cases++;

        // Coarse after done
        if (below(2)) begin
            random_phase();
            coarse = below(16);
            wait_clocks(5 + below(3));
        end

        random_phase();
        enable = 1'b0;
        wait_clocks(Latency + 1 + below(4));
    endtask

    initial begin
        if (!$value$plusargs("cases=%d", cases_asked)) cases_asked = 1000;
        void'($value$plusargs("seed=%d", seed));
        dec = below(2);

        #0.5;
        reset_n = 1'b0;
        checking = 1'b1;
        wait_clocks(3);
        random_phase();
        reset_n = 1'b1;
        wait_clocks(4);

        for (int index = 0; index < cases_asked; index++) run_case(index % 4);

        // Coverage
        for (int position = 0; position < Bits; position++) begin
            $display("trim[%0d]: kept %0d times, cleared %0d times", position, keeps[position],
                     clears[position]);
            if (keeps[position] == 0) fail($sformatf("trim[%0d] never kept", position));
            if (clears[position] == 0) fail($sformatf("trim[%0d] never cleared", position));
        end
        $display("in a search: %0d resets, %0d enable drops, %0d coarse changes", resets_in_search,
                 drops_in_search, coarse_in_search);
        if (resets_in_search == 0) fail("no reset landed in a search");
        if (drops_in_search == 0) fail("no enable drop landed in a search");
        if (coarse_in_search == 0) fail("no coarse change landed in a search");

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
