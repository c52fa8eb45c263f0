`timescale 1ns / 1ps

module okefa_tune_tb;

    localparam realtime HALF_CLK = 15.625;
    localparam realtime CLK_PERIOD = 31.25;
    localparam realtime REF_PERIOD = 500.0;
    localparam int FIRST_BLANK = 4;
    localparam int SETTLE = 0;
    localparam int WINDOW = 2;
    localparam int STEP_CLOCKS = 16 * (SETTLE + 1 + WINDOW);
    localparam int FIRST_STEP_CLOCKS = 3 + 16 * FIRST_BLANK + 1 + 16 * WINDOW + 4;
    localparam realtime SEARCH_BUDGET = 100000.0;
    localparam realtime LONG_HOLD = 500000.0;
    localparam real FINE_STEP_MV = 1.15;
    localparam logic [8:0] MIDSCALE = 9'd256;
    localparam int SEARCH_DECISIONS = 9;
    localparam int MAX_REPORTS = 40;

    logic       clk = 1'b0;
    logic       clk_running = 1'b1;
    logic       en = 1'b0;
    logic       tune = 1'b0;
    logic [2:0] trim = 3'd5;
    logic       decision = 1'bx;

    wire [2:0] coarse;
    wire [5:0] fine;
    wire       fine_en, replica_en, detector_en, dump, strobe;
    wire [7:0] phase;

    okefa_tune_logic dut (
        .clk(clk),
        .en(en),
        .tune(tune),
        .trim(trim),
        .decision(decision),
        .coarse(coarse),
        .fine(fine),
        .fine_en(fine_en),
        .replica_en(replica_en),
        .detector_en(detector_en),
        .phase(phase),
        .dump(dump),
        .strobe(strobe)
    );

    // clock, held at its level while stopped
    always #HALF_CLK if (clk_running) clk = ~clk;

    // failure count
    int    failures = 0;
    int    hold_toggles = 0;
    string test_name = "power-up";

    int test_failures = 0;

    task automatic begin_test(input string name);
        if (test_name != "power-up")
            $display("%s: %0d failures", test_name, failures - test_failures);
        test_name = name;
        test_failures = failures;
    endtask

    task automatic fail(input string what);
        failures++;
        if (failures <= MAX_REPORTS)
            $display("fail in %s at %0.3f ns: %s", test_name, $realtime, what);
    endtask

    function automatic bit close(input realtime a, input realtime b);
        return a - b < 0.01 && b - a < 0.01;
    endfunction

    // replica and comparator
    // The replica's f0 is proportional to vreg. Each coarse leg is 69 mV and
    // the fine DAC spans 64 steps of 1.15 mV about its middle, so neighbouring
    // coarse codes overlap by a few steps as on the chip.
    real lock_mv = 1300.7;

    function automatic real vreg_mv(input logic [8:0] code);
        return 940.0 + 69.0 * code[8:6] + FINE_STEP_MV * (code[5:0] - 32.0);
    endfunction

    function automatic real f0_error_mhz(input logic [8:0] code);
        real error = 2.0 * vreg_mv(code) / lock_mv - 2.0;
        return error < 0.0 ? -error : error;
    endfunction

    function automatic logic [8:0] ideal_code();
        logic [8:0] best = 9'd0;
        for (int code = 1; code < 512; code++)
            if (f0_error_mhz(code) < f0_error_mhz(best)) best = code;
        return best;
    endfunction

    function automatic logic [8:0] next_code(input logic [8:0] code, input int decisions,
                                             input logic raise);
        int step = decisions < 8 ? 128 >> decisions : 1;
        int moved = raise ? code + step : code - step;
        if (moved > 511) moved = 511;
        if (moved < 0) moved = 0;
        return moved[8:0];
    endfunction

    // observed events
    wire [8:0]  applied = {coarse, fine};
    wire [21:0] outputs = {strobe, dump, detector_en, replica_en, fine_en, phase, fine, coarse};

    realtime phase_rise_at = -1.0;
    bit      phase_running = 0;
    realtime drive_on_at = -1.0;
    realtime code_moved_at = 0.0;
    realtime window_at = -1.0;
    realtime dump_rose_at = -1.0;
    realtime strobe_rose_at = -1.0;
    realtime strobe_fell_at = -1.0;
    realtime strobe_length = -1.0;
    realtime tune_rose_at = -1.0;
    realtime tune_fell_at = -1.0;
    logic [8:0] window_code;

    // reference model of the decided code
    logic [8:0] ref_code = MIDSCALE;
    int         ref_decisions = 0;
    logic [8:0] decided [0:63];
    int         decided_count = 1;
    int         decisions_taken = 0;
    logic [8:0] searched_code;
    realtime    searched_at = -1.0;

    initial decided[0] = MIDSCALE;

    always @(tune)
        if (tune) tune_rose_at = $realtime;
        else tune_fell_at = $realtime;

    always @(applied) code_moved_at = $realtime;

    always @(posedge dump) dump_rose_at = $realtime;

    always @(negedge en) begin
        ref_code = MIDSCALE;
        ref_decisions = 0;
        decided[0] = MIDSCALE;
        decided_count = 1;
    end

    // unknown outputs
    always @(outputs or en) begin
        #0.001;
        if (en === 1'b1 && $isunknown(outputs))
            fail($sformatf("unknown output %b", outputs));
    end

    // phases
    always @(posedge phase[0]) begin
        if (!phase_running && !close($realtime - drive_on_at, CLK_PERIOD))
            fail("divider not restarted at the tune-high");
        if (phase_running && !close($realtime - phase_rise_at, REF_PERIOD))
            fail("phase[0] period is not one reference period");
        phase_rise_at = $realtime;
        phase_running = 1;
    end

    always @(negedge replica_en) phase_running = 0;

    for (genvar k = 1; k < 4; k++) begin : lags
        always @(posedge phase[k])
            if (!close($realtime - phase_rise_at, k * REF_PERIOD / 8.0))
                fail($sformatf("phase[%0d] does not lag phase[0] by %0d degrees", k, 45 * k));
    end

    always @(phase or replica_en) begin
        #0.001;
        if (!replica_en && phase !== 8'd0) fail("phases run while the drive is off");
        if (replica_en && phase[7:4] !== ~phase[3:0]) fail("phase[k+4] is not the complement of phase[k]");
    end

    always @(replica_en or detector_en) begin
        #0.001;
        if (replica_en !== detector_en) fail("replica_en and detector_en differ");
    end

    // a tune-high reaches the block
    always @(posedge replica_en) begin
        drive_on_at = $realtime;
        #0.001;
        if (dump !== 1'b1) fail("integrator not dumped at the tune-high");
        if (fine_en !== 1'b1) fail("servo mode not entered at the tune-high");
        if (ref_decisions != SEARCH_DECISIONS) begin
            if (applied !== MIDSCALE)
                fail($sformatf("search started from %0d, not from mid-scale", applied));
            ref_code = MIDSCALE;
            ref_decisions = 0;
            decided[0] = MIDSCALE;
            decided_count = 1;
        end else if (applied !== ref_code) begin
            fail($sformatf("tracking started from %0d, not from the held code %0d", applied, ref_code));
        end
    end

    // window start
    always @(negedge dump) begin
        realtime now;
        now = $realtime;
        #0.001;
        window_at = now;
        window_code = applied;
        if (!close(phase_rise_at, now)) fail("window did not start on a rising edge of phase[0]");
        // the blank runs from the strobe's end, four clk cycles into a period, to a period start
        if (now - code_moved_at < SETTLE * REF_PERIOD + 12 * CLK_PERIOD - 1.0)
            fail("window started before the code had settled");
        if (replica_en !== 1'b1 || now - drive_on_at < FIRST_BLANK * REF_PERIOD)
            fail("window started before the replica had settled");
        if (fine_en !== 1'b1) fail("window in trim mode");
    end

    // window end and comparator
    always @(posedge strobe) begin
        realtime now;
        now = $realtime;
        strobe_rose_at = now;
        #0.001;
        if (!close(now - window_at, WINDOW * REF_PERIOD)) fail("window is not a whole number of reference periods");
        if (!close(phase_rise_at, now)) fail("window did not end on a rising edge of phase[0]");
        if (applied !== window_code || code_moved_at > window_at) fail("code moved during the window");
        if (dump !== 1'b0 || dump_rose_at > window_at) fail("integrator dumped during the window");
        #2.0 decision = vreg_mv(applied) < lock_mv;
    end

    // decision taken or dropped
    // A tune fall reaches the sequencer two to three clk cycles later, so a
    // strobe that ends within three cycles of it may or may not decide, unless
    // the strobe was cut short. The strobe's full length is learnt from the
    // first decision taken with tune high throughout.
    always @(negedge strobe) begin
        realtime    now;
        logic       given;
        logic [8:0] expected;
        bit         steady, dropped, taken;

        now = $realtime;
        given = decision;
        strobe_fell_at = now;
        #0.5;
        decision = 1'bx;
        if (en === 1'b1) begin
            expected = next_code(ref_code, ref_decisions, given);
            steady = tune && tune_rose_at < window_at;
            dropped = !tune && (tune_fell_at <= now - 3.0 * CLK_PERIOD
                                || now - strobe_rose_at < strobe_length - 0.01);
            if (steady) begin
                if (strobe_length < 0.0) strobe_length = now - strobe_rose_at;
                else if (!close(now - strobe_rose_at, strobe_length)) fail("strobe length changed");
                if (applied !== expected)
                    fail($sformatf("decision gave %0d, expected %0d", applied, expected));
                taken = 1;
            end else if (dropped) begin
                if (applied !== ref_code) fail("decision taken on a window that a hold cut");
                taken = 0;
            end else begin
                if (applied !== expected && applied !== ref_code)
                    fail($sformatf("code %0d after a cut step, neither %0d nor %0d", applied, ref_code, expected));
                taken = applied === expected;
            end

            if (taken) begin
                ref_code = expected;
                if (ref_decisions < SEARCH_DECISIONS) ref_decisions++;
                decided[decided_count % 64] = expected;
                decided_count++;
                decisions_taken++;
                if (ref_decisions == SEARCH_DECISIONS && decided_count == SEARCH_DECISIONS + 1) begin
                    searched_code = applied;
                    searched_at = now;
                end
            end
        end
    end

    // the code moves only by a decision, a search start or en
    always @(applied) begin
        realtime now;
        now = $realtime;
        #0.001;
        if (en === 1'b1 && fine_en === 1'b1 && !close(now, strobe_fell_at) && !close(now, drive_on_at))
            fail($sformatf("code moved to %0d outside a decision or a search start", applied));
    end

    // hold toggles of every net but tune's synchroniser
    wire [127:0] block_nets = {
        dut.state, dut.gate_open, dut.gclk, dut.servo, dut.active, dut.johnson, dut.periods,
        dut.code, dut.raise_trial, dut.lower_trial, dut.decisions, dut.step, dut.raised,
        dut.lowered, dut.raised_sum, dut.period_start, outputs
    };
    logic [$bits(block_nets) - 1:0] last_nets;
    bit counting = 0;

    always @(block_nets) begin
        if (counting) hold_toggles += $countones(block_nets ^ last_nets);
        last_nets = block_nets;
    end

    // stimulus helpers
    task automatic raise_tune();
        @(posedge clk);
        #7.3 tune = 1'b1;
    endtask

    task automatic drop_tune();
        #3.1 tune = 1'b0;
    endtask

    task automatic wait_clocks(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic stop_clock(input logic level);
        if (clk !== level) @(clk);
        clk_running = 1'b0;
    endtask

    task automatic start_clock();
        clk_running = 1'b1;
    endtask

    task automatic wait_unpark();
        for (int i = 0; i < 8 && replica_en !== 1'b1; i++) @(posedge clk);
        if (replica_en !== 1'b1) fail("tune-high did not start a step");
    endtask

    task automatic wait_park(input string where);
        for (int i = 0; i < 8 && replica_en !== 1'b0; i++) @(posedge clk);
        #1;
        if (replica_en !== 1'b0) fail({"block did not park ", where});
        check_parked(where);
    endtask

    task automatic wait_decisions(input int count);
        int target = decisions_taken + count;
        for (int i = 0; i < 400 && decisions_taken < target; i++) #(REF_PERIOD);
        @(posedge clk);
        if (decisions_taken < target) fail($sformatf("%0d decisions not reached", count));
    endtask

    task automatic check_trim_mode(input string where);
        if (coarse !== trim) fail({"coarse does not follow trim ", where});
        if (fine_en !== 1'b0 || replica_en !== 1'b0 || detector_en !== 1'b0)
            fail({"enables high in trim mode ", where});
        if (phase !== 8'd0) fail({"phases run in trim mode ", where});
        if (dump !== 1'b1 || strobe !== 1'b0) fail({"dump or strobe wrong in trim mode ", where});
    endtask

    task automatic check_parked(input string where);
        if (replica_en !== 1'b0 || detector_en !== 1'b0) fail({"enables high in hold ", where});
        if (phase !== 8'd0) fail({"phases run in hold ", where});
        if (dump !== 1'b1 || strobe !== 1'b0) fail({"dump or strobe wrong in hold ", where});
        if (fine_en !== 1'b1) fail({"servo mode lost in hold ", where});
    endtask

    task automatic check_cleared(input string where);
        check_trim_mode(where);
        if (fine !== 6'd0 || dut.code !== MIDSCALE) fail({"code not cleared to mid-scale ", where});
        if ($isunknown(outputs)) fail({"unknown output after clear ", where});
    endtask

    task automatic check_held_decided(input string where);
        bit found = 0;
        for (int i = 0; i < decided_count && i < 64; i++)
            if (applied === decided[i]) found = 1;
        if (!found) fail($sformatf("held code %0d was never decided %s", applied, where));
    endtask

    task automatic reset_block();
        en = 1'b0;
        tune = 1'b0;
        #40;
        check_cleared("with en low");
        en = 1'b1;
        #40;
        check_trim_mode("after en rose");
        if ($isunknown(outputs)) fail("unknown output after en rose");
    endtask

    task automatic check_converged(input string where);
        logic [8:0] ideal = ideal_code();
        real step_mhz = 2.0 * FINE_STEP_MV / lock_mv;
        if (searched_at < tune_rose_at) begin
            fail({"search did not finish ", where});
        end else begin
            if (searched_at - tune_rose_at > SEARCH_BUDGET)
                fail($sformatf("search took %0.1f us %s", (searched_at - tune_rose_at) / 1000.0, where));
            if (f0_error_mhz(searched_code) > f0_error_mhz(ideal) + step_mhz + 1e-9)
                fail($sformatf("search ended at %0d, ideal %0d, %s", searched_code, ideal, where));
        end
    endtask

    task automatic report_search(input string where);
        $display("search %s: code %0d, ideal %0d, %0.2f us from tune rising", where, searched_code,
                 ideal_code(), (searched_at - tune_rose_at) / 1000.0);
    endtask

    task automatic full_search(input real lock, input string where);
        reset_block();
        lock_mv = lock;
        raise_tune();
        wait_unpark();
        wait_decisions(SEARCH_DECISIONS);
        check_converged(where);
    endtask

    // tests
    logic [21:0] snapshot;
    logic [8:0]  held;
    int          decisions_before;
    realtime     first_decision;
    realtime     pulse;
    string       where;

    initial begin
        // reset
        begin_test("reset");
        wait_clocks(4);
        check_cleared("at power-up");
        en = 1'b1;
        #40;
        if ($isunknown(outputs)) fail("unknown output after en rose");
        reset_block();

        // trim mode
        begin_test("trim mode");
        for (int level = 0; level < 3; level++) begin
            if (level == 1) stop_clock(1'b0);
            if (level == 2) begin
                start_clock();
                stop_clock(1'b1);
            end
            for (int code = 0; code < 8; code++) begin
                trim = code;
                #20;
                check_trim_mode($sformatf("at trim %0d", code));
            end
        end
        start_clock();
        wait_clocks(4);
        trim = 3'd5;

        // searches
        begin_test("search");
        full_search(vreg_mv(1) + 0.3, "near code 0");
        report_search("near code 0");
        full_search(vreg_mv(510) + 0.3, "near code 511");
        report_search("near code 511");
        full_search(1300.7, "in the middle");
        report_search("in the middle");
        full_search(1181.0, "where coarse codes overlap");
        report_search("where coarse codes overlap");
        full_search(880.0, "below the range");
        report_search("below the range");
        full_search(1480.0, "above the range");
        report_search("above the range");
        full_search(1050.3, "low in the range");
        report_search("low in the range");

        // tracking while tune stays high
        begin_test("tracking");
        lock_mv = lock_mv - 4.0;
        wait_decisions(4);
        drop_tune();
        wait_park("after tracking");

        // freeze with clk running, and the hold toggles
        begin_test("freeze");
        full_search(1300.7, "before the hold");
        drop_tune();
        wait_park("before the hold");
        held = applied;
        wait_clocks(8);
        counting = 1;
        #(LONG_HOLD);
        counting = 0;
        if (applied !== held) fail("code moved in the hold");
        check_parked("after the hold");

        // freeze with clk stopped, tune pulsed meanwhile
        for (int level = 0; level < 2; level++) begin
            snapshot = outputs;
            stop_clock(level);
            #5000;
            tune = 1'b1;
            #5000;
            tune = 1'b0;
            #5000;
            if (outputs !== snapshot) fail($sformatf("outputs moved with clk stopped at %0d", level));
            start_clock();
            wait_clocks(64);
            if (applied !== held) fail("code moved after clk restarted");
            check_parked("after clk restarted");
        end

        // clear by en in mid-search
        begin_test("clear by en");
        reset_block();
        lock_mv = 1300.7;
        raise_tune();
        wait_unpark();
        wait_decisions(3);
        wait_clocks(40);
        #5.1 en = 1'b0;
        #1 check_cleared("in mid-search");
        #100 en = 1'b1;
        #1 check_cleared("after en rose in mid-search");
        wait_unpark();
        wait_decisions(2);
        drop_tune();
        wait_park("after the search that followed the clear");

        // clear by en in hold, clk running and clk stopped
        for (int level = -1; level < 2; level++) begin
            full_search(1181.0, "before a clear in hold");
            drop_tune();
            wait_park("before a clear in hold");
            wait_clocks(32);
            if (level >= 0) stop_clock(level);
            #2.7 en = 1'b0;
            #1 check_cleared($sformatf("in hold, clk stopped at %0d", level));
            #500 en = 1'b1;
            #1 check_cleared($sformatf("after en rose in hold, clk stopped at %0d", level));
            #500 start_clock();
            wait_clocks(8);
            check_trim_mode("after the clear and clk restarted");
            raise_tune();
            wait_unpark();
            wait_decisions(2);
            drop_tune();
            wait_park("after the search that followed a clear in hold");
        end

        // tune cut in every clk cycle of the first step and of a later one
        begin_test("cut search");
        for (int later = 0; later < 2; later++)
            for (int offset = 0; offset <= (later ? STEP_CLOCKS : FIRST_STEP_CLOCKS) + 4; offset++) begin
                reset_block();
                lock_mv = 1300.7;
                raise_tune();
                if (later) begin
                    wait_unpark();
                    repeat (2) @(negedge strobe);
                end
                wait_clocks(offset);
                drop_tune();
                wait_clocks(4);
                where = $sformatf("after a cut %0d clk cycles into step %0d", offset, later ? 3 : 1);
                if (fine_en !== 1'b1) begin
                    // a pulse that no clk edge sampled
                    if (later || offset > 0) fail({"servo mode lost ", where});
                    check_trim_mode(where);
                end else begin
                    wait_park(where);
                    check_held_decided(where);
                end
                held = applied;
                wait_clocks(32);
                if (applied !== held) fail("code moved in the hold after a cut");
                raise_tune();
                wait_unpark();
                wait_decisions(SEARCH_DECISIONS);
                check_converged(where);
                drop_tune();
                wait_park("after the search that followed a cut");
            end

        // one-window tune pulses after a completed search
        begin_test("tune pulses");
        full_search(1300.7, "before the pulses");
        drop_tune();
        wait_park("before the pulses");
        lock_mv = lock_mv + 6.0;
        wait_clocks(64);
        raise_tune();
        wait_decisions(1);
        first_decision = strobe_fell_at - tune_rose_at;
        drop_tune();
        wait_park("after the first pulse");
        for (int shift = -8; shift <= 8; shift++) begin
            decisions_before = decisions_taken;
            held = applied;
            pulse = first_decision + shift * CLK_PERIOD;
            wait_clocks(64);
            raise_tune();
            #(pulse - 4.2) tune = 1'b0;
            wait_park($sformatf("after a pulse %0d clk cycles from one window", shift));
            if (decisions_taken - decisions_before > 1) fail("more than one decision in a one-window pulse");
            if (applied > held + 1 || applied + 1 < held) fail("code moved by more than one in a pulse");
            if (shift < -3 && applied !== held) fail("code moved on a pulse that cut its window");
            if (shift > 3 && decisions_taken == decisions_before) fail("no decision on a completed window");
        end

        begin_test("end");
        $display("result logic_failures %0d", failures);
        $display("result hold_toggles %0d", hold_toggles);
        $finish;
    end

    // a stalled run is an error, not a figure
    initial begin
        #40ms;
        $fatal(1, "testbench did not finish within 40 ms of simulated time");
    end

endmodule
