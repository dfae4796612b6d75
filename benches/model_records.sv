// Long runs of the model: temperature ramps, supply steps and a duty-cycled run with sleeps.
// Every code load is compared with the code that a second, static instance of the analog model
// settles on at the temperature and supply of that clock edge, and with the band between the
// static codes at the start and at the end of its conversion.

`timescale 1ns/1ps

module model_records;

    localparam real PERIOD_NS = 1000.0;

    logic       clk = 1'b0, rst_n = 1'b0, pd = 1'b1;
    logic [8:0] code, b;
    logic       done;
    real        temp_c = 27.0, vdd = 1.2;

    phorvo_model dut (
        .temp_c (temp_c), .vdd (vdd), .clk (clk), .rst_n (rst_n), .pd (pd),
        .code (code), .done (done), .b (b)
    );

    // static reference
    real        reference_temp = 27.0, reference_vdd = 1.2;
    logic [8:0] reference_b = '0;
    logic       reference_cmp;

    phorvo_analog reference (
        .temp_c (reference_temp), .vdd (reference_vdd), .pd (1'b0), .b (reference_b), .cmp (reference_cmp)
    );

    `include "model_params.svh"

    always #(PERIOD_NS / 2) clk = ~clk;

    // per-run tallies
    string  run_name = "";
    int     loads, worst_error, error_counts [-3:3], wild_errors;
    int     missed, stale, done_faults, outside, first_code_worst, first_code_best;
    int     since_release, since_load;
    logic   awaiting_first;
    real    worst_temp;

    task automatic start_run(input string name);
        run_name         = name;
        loads            = 0;
        worst_error      = 0;
        wild_errors      = 0;
        missed           = 0;
        stale            = 0;
        done_faults      = 0;
        outside          = 0;
        first_code_worst = 0;
        first_code_best  = 1 << 30;
        worst_temp       = 0.0;
        for (int k = -3; k <= 3; k++) error_counts[k] = 0;
    endtask

    task automatic end_run;
        $display("record %s loads %0d worst_error %0d at_temp %.2f errors %0d %0d %0d %0d %0d wild %0d outside %0d missed %0d stale %0d done_faults %0d first_code_cycles %0d %0d",
                 run_name, loads, worst_error, worst_temp, error_counts[-2], error_counts[-1], error_counts[0],
                 error_counts[1], error_counts[2], wild_errors, outside, missed, stale, done_faults,
                 (first_code_best > first_code_worst) ? 0 : first_code_best, first_code_worst);
    endtask

    task automatic static_code(input real temp, input real supply, output logic [8:0] result);
        logic [8:0] trial;
        reference_temp = temp;
        reference_vdd  = supply;
        result = '0;
        for (int k = 8; k >= 0; k--) begin
            trial = result | (9'd1 << k);
            reference_b = trial;
            #0.001;
            if (!reference_cmp) result = trial;
        end
    endtask

    // checks at every rising edge, taken just after it
    logic       load_edge, start_edge, was_done, pd_synced;
    logic [8:0] code_before, expected, at_start;
    real        start_temp, start_vdd;
    int         error, low, high;

    always @(posedge clk) begin
        // the sequencer loads CODE on this edge when its last trial ends
        load_edge   = rst_n && !dut.sequencer.pd_meta && dut.sequencer.state == 2'd2 && dut.sequencer.bit_index == 0;
        start_edge  = rst_n && !dut.sequencer.pd_meta && dut.sequencer.state == 2'd2 && dut.sequencer.bit_index == 8;
        if (start_edge) begin
            start_temp = temp_c;
            start_vdd  = vdd;
        end
        code_before = code;
        was_done    = done;
        pd_synced   = dut.sequencer.pd_meta;
        #1;
        since_release++;
        since_load++;
        if (run_name != "" && rst_n) begin
            if (load_edge) begin
                static_code(start_temp, start_vdd, at_start);
                static_code(temp_c, vdd, expected);
                error = int'(code) - int'(expected);
                low   = (at_start < expected) ? int'(at_start) : int'(expected);
                high  = (at_start < expected) ? int'(expected) : int'(at_start);
                if (int'(code) < low - 1 || int'(code) > high + 1) outside++;
                loads++;
                if (error > 2 || error < -2) wild_errors++;
                else error_counts[error]++;
                if ((error < 0 ? -error : error) > (worst_error < 0 ? -worst_error : worst_error)) begin
                    worst_error = error;
                    worst_temp  = temp_c;
                end
                if (awaiting_first) begin
                    if (since_release > first_code_worst) first_code_worst = since_release;
                    if (since_release < first_code_best) first_code_best = since_release;
                    awaiting_first = 1'b0;
                end else if (since_load != 9) begin
                    missed++;
                end
                if (!done) done_faults++;
                since_load = 0;
            end else begin
                if (code != code_before) done_faults++;
                if (done && !was_done) done_faults++;
                if (!pd && !pd_synced && !awaiting_first && since_load > 9) missed++;
            end
            // DONE falls on the second edge after release, and stays low until the first new code
            if (done && awaiting_first && since_release >= 2) stale++;
        end
    end

    // stimulus helpers
    task automatic wake;
        pd = 1'b0;
        since_release  = 0;
        awaiting_first = 1'b1;
    endtask

    task automatic sleep(input int cycles);
        @(negedge clk);
        pd = 1'b1;
        repeat (cycles) @(negedge clk);
    endtask

    task automatic ramp(input real from_c, input real to_c, input real c_per_ms);
        real step = (to_c > from_c ? c_per_ms : -c_per_ms) * PERIOD_NS * 1e-6;
        int  cycles = $rtoi((to_c - from_c) / step);
        temp_c = from_c;
        for (int k = 0; k <= cycles; k++) begin
            @(negedge clk);
            temp_c = from_c + k * step;
        end
    endtask

    task automatic hold(input int cycles);
        repeat (cycles) @(negedge clk);
    endtask

    real supplies [6] = '{1.08, 1.32, 1.2, 1.32, 1.08, 1.2};
    real corners [3] = '{-20.0, 27.0, 110.0};
    int  sleeps [6] = '{1, 2, 4, 20, 50, 500};

    initial begin
        awaiting_first = 1'b1;
        since_release = 0;
        since_load = 0;
        hold(3);
        rst_n = 1'b1;
        hold(3);

        // ramps, awake throughout
        start_run("ramp_up_1C_per_ms");
        temp_c = -20.0; @(negedge clk); wake; hold(20);
        ramp(-20.0, 110.0, 1.0);
        end_run;

        start_run("ramp_up_10C_per_ms");
        sleep(10); temp_c = -20.0; wake; hold(20);
        ramp(-20.0, 110.0, 10.0);
        end_run;

        start_run("ramp_down_10C_per_ms");
        sleep(10); temp_c = 110.0; wake; hold(20);
        ramp(110.0, -20.0, 10.0);
        end_run;

        // static codes at the supply's ends
        foreach (corners[i]) begin
            logic [8:0] low, nominal, high;
            static_code(corners[i], 1.08, low);
            static_code(corners[i], 1.2, nominal);
            static_code(corners[i], 1.32, high);
            $display("supply_codes %.0f %0d %0d %0d", corners[i], low, nominal, high);
        end

        // supply steps at three temperatures, 100 us on each level
        start_run("supply_steps_1V08_to_1V32");
        foreach (corners[i]) begin
            sleep(10); temp_c = corners[i]; vdd = 1.2; wake; hold(20);
            foreach (supplies[j]) begin
                vdd = supplies[j];
                hold(100);
            end
        end
        vdd = 1.2;
        end_run;

        // duty cycle: sleeps of several lengths, then a few codes, during a 10 C/ms ramp
        start_run("duty_cycled_10C_per_ms");
        temp_c = -20.0;
        fork
            ramp(-20.0, 110.0, 10.0);
            begin
                for (int cycle = 0; cycle < 100; cycle++) begin
                    sleep(sleeps[cycle % 6]);
                    wake;
                    hold(15 + 9 * (cycle % 3));
                end
                sleep(1);
            end
        join
        end_run;

        $finish;
    end

endmodule
