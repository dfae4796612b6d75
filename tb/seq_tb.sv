// Self-checking bench of the SAR sequencer on the real-number model of the analog side.

`timescale 1ns/1fs

module seq_tb;

    localparam real PERIOD      = 1000.0;
    localparam int  N_W         = 3;
    localparam int  LOAD_PHASE  = N_W + 9;
    localparam int  CYCLE_LIMIT = 20000;
    localparam int  PRINT_LIMIT = 200;

    // phases of the expected sequence: 0 stopped, 1 to N_W wait, N_W + 1 to N_W + 9 trials of bit 8 to 0
    localparam int STOPPED = 0;

    // stimulus
    logic clk   = 1'b0;
    logic rst_n = 1'b0;
    logic pd    = 1'b1;
    real  temp_c = 27.0;
    real  vdd    = 1.2;

    logic [8:0] b, code;
    logic       done, sleep, cmp;

    always #(PERIOD / 2) clk = ~clk;

    seq #(.N_W(N_W)) dut (
        .clk   (clk),
        .rst_n (rst_n),
        .pd    (pd),
        .cmp   (cmp),
        .b     (b),
        .code  (code),
        .done  (done),
        .sleep (sleep)
    );

    phorvo_analog analog (
        .temp_c (temp_c),
        .vdd    (vdd),
        .pd     (sleep),
        .b      (b),
        .cmp    (cmp)
    );

    // reference search on a second copy of the model, always awake
    logic [8:0] reference_b = '0;
    logic       reference_cmp;
    logic       awake = 1'b0;
    logic [8:0] reference_code = '0;

    phorvo_analog reference (
        .temp_c (temp_c),
        .vdd    (vdd),
        .pd     (awake),
        .b      (reference_b),
        .cmp    (reference_cmp)
    );

    // bookkeeping
    int    failures = 0;
    int    unknown_outputs = 0;
    int    printed = 0;
    int    unknown_printed = 0;
    string scenario = "start";
    bit    reset_seen = 1'b0;
    int    cycles = 0;
    int    scenarios = 0;
    real   last_edge = -1.0;
    real   last_reset = -1.0;

    function automatic void fail(input string message);
        failures++;
        if (printed < PRINT_LIMIT)
            $display("FAIL %s: %s", scenario, message);
        else if (printed == PRINT_LIMIT)
            $display("FAIL further failed checks not printed");
        printed++;
    endfunction

    function automatic void check(input bit ok, input string message);
        if (!ok)
            fail(message);
    endfunction

    // expected sequence, advanced on every rising edge from PD as the first flop takes it
    int         phase = STOPPED;
    logic [8:0] expected_b = '0;
    logic [8:0] expected_code = '0;
    logic       expected_done = 1'b0;
    logic       expected_stopped = 1'b1;
    logic       pd_seen = 1'b1;
    int         reset_edges = 0;
    int         loads = 0;
    int         loads_at_wake = 0;

    always @(negedge rst_n)
        reset_model();

    function automatic void reset_model();
        reset_seen       = 1'b1;
        last_reset       = $realtime;
        phase            = STOPPED;
        expected_b       = '0;
        expected_code    = '0;
        expected_done    = 1'b0;
        expected_stopped = 1'b1;
        pd_seen          = 1'b1;
        reset_edges      = 0;
    endfunction

    always @(posedge clk) begin
        last_edge = $realtime;
        cycles++;
        if (cycles > CYCLE_LIMIT) begin
            $display("bench stopped at its limit of %0d cycles in %s", CYCLE_LIMIT, scenario);
            $fatal(1);
        end

        // the reset synchroniser holds the logic for two edges after release
        if (reset_seen && rst_n === 1'b1) begin
            if (reset_edges < 2)
                reset_edges++;
            else
                advance();
        end
    end

    function automatic void advance();
        logic stop;
        int   index;
        logic [8:0] decided;

        stop             = pd_seen;
        expected_stopped = pd_seen;
        pd_seen          = pd;

        if (stop) begin
            phase      = STOPPED;
            expected_b = '0;
        end else if (phase == STOPPED) begin
            expected_done = 1'b0;
            phase         = 1;
        end else if (phase < N_W) begin
            phase++;
        end else if (phase == N_W) begin
            phase      = N_W + 1;
            expected_b = 9'h100;
        end else begin
            index   = LOAD_PHASE - phase;
            decided = reference_code & ~((9'd1 << index) - 9'd1);
            if (index == 0) begin
                expected_code = reference_code;
                expected_done = 1'b1;
                phase         = N_W + 1;
                expected_b    = 9'h100;
                loads++;
            end else begin
                phase++;
                expected_b = decided | (9'd1 << (index - 1));
            end
        end
    endfunction

    // mismatches against the expected sequence, one failed check per output and scenario
    string mismatch_name [5] = '{"b off the expected sequence", "CODE off the expected sequence",
                                 "DONE off the expected sequence", "sleep off the expected sequence",
                                 "outputs moved between clock edges"};
    int    mismatch_count [5];
    string mismatch_first [5];

    function automatic void mismatch(input int which, input string detail);
        if (mismatch_count[which] == 0)
            mismatch_first[which] = $sformatf("%s at %0.3f ns", detail, $realtime);
        mismatch_count[which]++;
    endfunction

    function automatic string differs(input logic [8:0] expected, input logic [8:0] got);
        return $sformatf("expected 0x%0h, got 0x%0h", expected, got);
    endfunction

    function automatic void sample(input string where);
        logic [8:0] values [4];
        string      names [4] = '{"b", "code", "done", "sleep"};
        logic       expected_sleep;

        if (!reset_seen)
            return;
        values = '{b, code, {8'd0, done}, {8'd0, sleep}};

        // unknown outputs
        for (int k = 0; k < 4; k++)
            if ($isunknown(values[k])) begin
                unknown_outputs++;
                if (unknown_printed < PRINT_LIMIT)
                    $display("UNKNOWN %s: %s is 0x%0h %s at %0.3f ns", scenario, names[k], values[k], where,
                             $realtime);
                unknown_printed++;
            end

        // known outputs against the expected sequence
        expected_sleep = rst_n !== 1'b1 || reset_edges < 2 || (pd & expected_stopped);
        if (!$isunknown(b) && b !== expected_b)
            mismatch(0, differs(expected_b, b));
        if (!$isunknown(code) && code !== expected_code)
            mismatch(1, differs(expected_code, code));
        if (!$isunknown(done) && done !== expected_done)
            mismatch(2, differs(expected_done, done));
        if (!$isunknown(sleep) && sleep !== expected_sleep)
            mismatch(3, differs(expected_sleep, sleep));
    endfunction

    // samples on both sides of every rising edge, after the falling edge, and just after PD moves
    always @(posedge clk) begin
        #0.001;
        sample("after the rising edge");
    end

    always @(negedge clk) begin
        #0.001;
        sample("after the falling edge");
        #(PERIOD / 2 - 0.002);
        sample("before the rising edge");
    end

    always @(pd) begin
        #0.0001;
        sample("after PD moved");
    end

    always @(b, code, done)
        if (reset_seen && $realtime != last_edge && $realtime != last_reset)
            mismatch(4, $sformatf("b 0x%0h, code 0x%0h, done %b", b, code, done));

    // every value CODE takes is the reference result, and DONE rises with it
    always @(code)
        if (reset_seen && rst_n === 1'b1 && !$isunknown(code))
            check(code === reference_code,
                  $sformatf("CODE took 0x%0h, not the reference result 0x%0h", code, reference_code));

    always @(posedge done)
        if (reset_seen && rst_n === 1'b1) begin
            #0.001;
            check(code === reference_code,
                  $sformatf("DONE rose with CODE at 0x%0h, not the reference result 0x%0h", code, reference_code));
        end

    // sleep pulses for the notes at the end, and sleep through reset
    real shortest_sleep = 1.0e9;
    real sleep_rise = 0.0;
    int  awake_in_reset = 0;
    int  sleep_rises = 0;

    always @(posedge sleep) begin
        sleep_rise = $realtime;
        sleep_rises++;
    end

    always @(negedge sleep)
        if (reset_seen && rst_n === 1'b1 && $realtime - sleep_rise < shortest_sleep)
            shortest_sleep = $realtime - sleep_rise;

    always @(negedge clk)
        if (rst_n === 1'b0 && sleep !== 1'b1)
            awake_in_reset++;

    // release of PD or of reset to the next DONE, while PD stays low
    real released_at = 0.0;
    int  released_by = 0;
    real longest_wake = 0.0;
    real longest_reset = 0.0;

    always @(posedge pd)
        released_by = 0;

    always @(posedge done) begin
        if (released_by == 1 && $realtime - released_at > longest_wake)
            longest_wake = $realtime - released_at;
        if (released_by == 2 && $realtime - released_at > longest_reset)
            longest_reset = $realtime - released_at;
        released_by = 0;
    end

    // scenario steps
    // mismatches seen between two scenarios are reported with the next one
    task automatic begin_scenario(input string name);
        scenario = name;
        scenarios++;
    endtask

    task automatic end_scenario();
        for (int k = 0; k < 5; k++) begin
            if (mismatch_count[k] > 0)
                fail($sformatf("%s in %0d samples, first %s",
                               mismatch_name[k], mismatch_count[k], mismatch_first[k]));
            mismatch_count[k] = 0;
            mismatch_first[k] = "";
        end
    endtask

    task automatic edges(input int count);
        repeat (count) @(posedge clk);
        #0.002;
    endtask

    task automatic wait_until(input real time_ns);
        if (time_ns > $realtime)
            #(time_ns - $realtime);
    endtask

    task automatic reference_search();
        logic [8:0] result;
        result = '0;
        for (int index = 8; index >= 0; index--) begin
            reference_b = result | (9'd1 << index);
            #1;
            if (reference_cmp === 1'b0)
                result = reference_b;
            else if (reference_cmp !== 1'b1)
                fail($sformatf("reference comparator unknown at trial 0x%0h", reference_b));
        end
        reference_code = result;
    endtask

    // the temperature changes only while the sequencer is asleep or in reset
    task automatic set_temperature(input real celsius);
        check(sleep === 1'b1 || rst_n === 1'b0, "temperature changed while the converter was awake");
        temp_c = celsius;
        reference_search();
    endtask

    // wait for a phase of the expected sequence; IDLE is the stopped phase with PD already taken low
    task automatic wait_phase(input int target, input bit idle = 1'b0);
        int count;
        count = 0;
        do begin
            edges(1);
            count++;
        end while (!(phase == target && (!idle || (rst_n === 1'b1 && reset_edges == 2 && pd_seen === 1'b0)))
                   && count < 3 * LOAD_PHASE);
        check(count < 3 * LOAD_PHASE, $sformatf("phase %0d never reached", target));
    endtask

    task automatic fall_asleep();
        edges(1);
        #300;
        pd = 1'b1;
        edges(3);
    endtask

    // from sleep: new temperature, release at an offset after a rising edge
    real release_time;

    task automatic wake(input real celsius, input real offset);
        set_temperature(celsius);
        edges(1);
        #(offset - 0.002);
        pd = 1'b0;
        release_time = $realtime;
        loads_at_wake = loads;
        released_at = $realtime;
        released_by = 1;
    endtask

    // the first edge of a conversion after the one that follows release
    task automatic wait_later();
        int count;
        count = 0;
        while (!(loads > loads_at_wake && phase == N_W + 1) && count < 2 * LOAD_PHASE) begin
            edges(1);
            count++;
        end
        check(count < 2 * LOAD_PHASE, "no conversion loaded after release");
    endtask

    // DONE low within two cycles of release and high with the reference code by cycle 14
    task automatic check_release_timing(input logic done_before);
        wait_until(release_time + 2 * PERIOD + 0.001);
        if (done_before === 1'b1)
            check(done === 1'b0, "DONE still high two cycles after release");
        wait_until(release_time + (2 + N_W + 9) * PERIOD + 0.001);
        check(done === 1'b1, $sformatf("DONE not high %0d cycles after release", 2 + N_W + 9));
        check(code === reference_code,
              $sformatf("CODE 0x%0h %0d cycles after release, reference 0x%0h", code, 2 + N_W + 9, reference_code));
    endtask

    // temperatures that alternate, so the next result differs from the one kept
    real temperatures [6] = '{-20.0, 0.0, 27.0, 55.0, 85.0, 110.0};
    int  turn = 0;

    function automatic real next_temperature();
        turn++;
        return (turn % 2) ? 85.0 : 0.0;
    endfunction

    // Icarus pads a string ternary to its longer side, so these are functions
    function automatic string later_text(input bit later);
        if (later)
            return " of a later conversion";
        return "";
    endfunction

    function automatic string moving_text(input bit moving);
        if (moving)
            return ", PD moving";
        return "";
    endfunction

    // PD in one phase: the search stops, sleep rises within two edges, CODE and DONE are kept
    task automatic pd_in_phase(input int target, input bit later, input real offset);
        logic [8:0] code_before, code_held;
        logic       done_held;
        int         stray_b, stray_code, stray_done, stray_sleep;

        begin_scenario($sformatf("PD in phase %0d%s, %0.3f ns after its edge",
                                 target, later_text(later), offset));
        wake(next_temperature(), 300.0);
        if (later)
            wait_later();
        wait_phase(target, target == STOPPED);
        #(offset - 0.002);
        code_before = code;
        pd = 1'b1;

        edges(2);
        check(sleep === 1'b1, "sleep not high two edges after PD rose");
        check(b === 9'd0, $sformatf("trial 0x%0h still driven two edges after PD rose", b));
        code_held = code;
        done_held = done;
        check(code_held === expected_code,
              $sformatf("CODE 0x%0h in sleep, last complete result 0x%0h", code_held, expected_code));
        check(code_held === code_before || code_held === reference_code,
              $sformatf("CODE 0x%0h is neither the kept 0x%0h nor the new 0x%0h", code_held, code_before,
                        reference_code));
        check(done_held === expected_done, $sformatf("DONE %b in sleep, expected %b", done_held, expected_done));

        stray_b = 0;
        stray_code = 0;
        stray_done = 0;
        stray_sleep = 0;
        repeat (6) begin
            edges(1);
            stray_b     += (b !== 9'd0);
            stray_code  += (code !== code_held);
            stray_done  += (done !== done_held);
            stray_sleep += (sleep !== 1'b1);
        end
        check(stray_b == 0, "the search ran on in sleep");
        check(stray_code == 0, "CODE changed in sleep");
        check(stray_done == 0, "DONE changed in sleep");
        check(stray_sleep == 0, "sleep fell while PD was high");
        end_scenario();
    endtask

    // a short PD pulse in one phase, then the conversion runs to its end
    task automatic pd_pulse(input real width, input int target, input bit later, input real offset);
        int rises_before;
        bit running;

        begin_scenario($sformatf("PD pulse of %0.1f us in phase %0d%s, %0.3f ns after its edge",
                                 width / 1000.0, target, later_text(later), offset));
        wake(next_temperature(), 300.0);
        if (later)
            wait_later();
        wait_phase(target, target == STOPPED);
        #(offset - 0.002);
        rises_before = sleep_rises;
        running = !expected_stopped;
        pd = 1'b1;
        #width;
        pd = 1'b0;
        release_time = $realtime;
        if (width < PERIOD && running)
            check(sleep_rises == rises_before, $sformatf("sleep rose on a PD pulse of %0.1f us", width / 1000.0));
        check_release_timing(1'b0);
        edges(2);
        end_scenario();
        fall_asleep();
    endtask

    // PD rising within a nanosecond of the edge that loads CODE
    task automatic pd_at_load(input real offset, input bit later);
        logic [8:0] code_before;

        begin_scenario($sformatf("PD %0.3f ns from the loading edge%s", offset,
                                 later_text(later)));
        wake(next_temperature(), 300.0);
        if (later)
            wait_later();
        wait_phase(LOAD_PHASE);
        code_before = code;
        #(PERIOD - 0.002 + offset);
        pd = 1'b1;
        edges(3);
        check(code === code_before || code === reference_code,
              $sformatf("CODE 0x%0h is neither the kept 0x%0h nor the new 0x%0h", code, code_before,
                        reference_code));
        check(code === reference_code, $sformatf("CODE 0x%0h, the conversion loaded before the stop gave 0x%0h",
                                                 code, reference_code));
        check(done === 1'b1, "DONE low after the conversion loaded");
        check(sleep === 1'b1, "sleep not high three edges after PD rose");
        edges(4);
        end_scenario();
    endtask

    // reset asserted in one state, held, released, then a whole conversion
    task automatic reset_in(input int target, input bit asleep, input real assert_offset,
                            input real release_offset, input bit toggle_pd);
        string state;
        state = $sformatf("phase %0d", target);
        if (asleep)
            state = "sleep";
        begin_scenario($sformatf("reset in %s, asserted %0.3f ns after an edge, released %0.3f ns after one%s",
                                 state, assert_offset, release_offset, moving_text(toggle_pd)));
        if (asleep) begin
            set_temperature(next_temperature());
            edges(1);
        end else begin
            wake(next_temperature(), 300.0);
            wait_phase(target, target == STOPPED);
        end
        #(assert_offset - 0.002);
        rst_n = 1'b0;
        #0.001;
        sample("just after reset was asserted");
        check(code === 9'd0 && done === 1'b0 && b === 9'd0, "reset did not clear CODE, DONE and the trial");
        check(sleep === 1'b1, "sleep low just after reset was asserted");

        edges(1);
        if (toggle_pd) begin
            #200 pd = ~pd;
            #300 pd = ~pd;
            #300 pd = ~pd;
        end
        edges(1);
        #(release_offset - 0.002);
        rst_n = 1'b1;
        if (pd === 1'b0) begin
            released_at = $realtime;
            released_by = 2;
        end
        #0.001;
        sample("just after reset was released");

        // from sleep, the conversion starts on a release of PD
        if (pd === 1'b1) begin
            edges(4);
            set_temperature(temp_c);
            edges(1);
            #300 pd = 1'b0;
            release_time = $realtime;
            check_release_timing(1'b0);
        end else begin
            wait_until($realtime + (4 + N_W + 9) * PERIOD);
            check(done === 1'b1 && code === reference_code,
                  $sformatf("no reference result %0d cycles after reset (CODE 0x%0h, DONE %b, reference 0x%0h)",
                            4 + N_W + 9, code, done, reference_code));
        end
        end_scenario();
        fall_asleep();
    endtask

    real offsets [3] = '{0.002, 500.3, 999.998};
    real widths [3] = '{200.0, 500.0, 1500.0};
    real load_offsets [6] = '{-1.0, -0.3, -0.002, 0.002, 0.3, 1.0};

    initial begin
        logic [8:0] code_before;

        // power-up in reset, before any edge has reset a flop
        #1;
        check(sleep === 1'b1, $sformatf("sleep is %b at power-up in reset, before the first clock edge", sleep));
        reset_model();
        set_temperature(27.0);
        edges(2);
        #300 rst_n = 1'b1;
        edges(4);

        // whole conversions, then CODE and DONE through sleep
        foreach (temperatures[k]) begin
            begin_scenario($sformatf("conversions at %0.1f C", temperatures[k]));
            wake(temperatures[k], offsets[k % 3]);
            $display("note: reference code %0d at %0.1f C", reference_code, temperatures[k]);
            check_release_timing(k > 0);
            wait_until($realtime + 3 * 9 * PERIOD);
            check(done === 1'b1 && code === reference_code, "back-to-back conversions lost the result");
            fall_asleep();
            code_before = code;
            set_temperature(temperatures[(k + 3) % 6]);
            edges(10);
            check(code === code_before, $sformatf("CODE 0x%0h after sleep, 0x%0h before", code, code_before));
            check(done === 1'b1, "DONE not kept through sleep");
            end_scenario();
        end

        // PD in every phase
        for (int target = STOPPED; target <= LOAD_PHASE; target++)
            foreach (offsets[k]) begin
                pd_in_phase(target, 1'b0, offsets[k]);
                if (target > N_W)
                    pd_in_phase(target, 1'b1, offsets[k]);
            end

        // short PD pulses
        foreach (widths[w])
            for (int target = STOPPED; target <= LOAD_PHASE; target += 2)
                foreach (offsets[k])
                    pd_pulse(widths[w], target, target > N_W, offsets[k]);

        // PD at the loading edge
        foreach (load_offsets[k]) begin
            pd_at_load(load_offsets[k], 1'b0);
            pd_at_load(load_offsets[k], 1'b1);
        end

        // reset in every state
        for (int target = STOPPED; target <= LOAD_PHASE; target++) begin
            reset_in(target, 1'b0, 300.0, 300.0, 1'b0);
            reset_in(target, 1'b0, 0.3, 999.7, 1'b0);
            reset_in(target, 1'b0, 999.7, 0.3, 1'b0);
        end
        reset_in(STOPPED, 1'b1, 300.0, 300.0, 1'b0);
        reset_in(STOPPED, 1'b1, 0.3, 999.7, 1'b1);
        reset_in(STOPPED, 1'b0, 300.0, 300.0, 1'b1);

        scenario = "after the last scenario";
        end_scenario();

        $display("note: %0d scenarios in %0d cycles", scenarios, cycles);
        $display("note: longest PD release to DONE %0.3f ns", longest_wake);
        $display("note: longest reset release to DONE with PD low %0.3f ns", longest_reset);
        $display("note: shortest sleep pulse %0.3f ns", shortest_sleep);
        check(awake_in_reset == 0, $sformatf("sleep not high in %0d cycles of reset", awake_in_reset));
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("seq_tb finished");
        $finish;
    end

endmodule
