// Self-checking bench of the start-up controller around a model of the monitor comparator and trim DAC.

`timescale 1ns / 1ps

module boult_ctrl_tb;

    // CONTROLLER SEQUENCE IN CLOCKS
    localparam int SYNC_CLOCKS    = 2;
    localparam int HOLD_CLOCKS    = 3;
    localparam int CAL_CLOCKS     = 3;
    localparam int SIGN_CLOCKS    = 1;
    localparam int TRIAL_CLOCKS   = 2;
    localparam int TRIALS         = 5;
    localparam int RESTORE_CLOCKS = 2;

    // COMPARATOR TIMING
    localparam real CLOCK_PERIOD_NS = 1.0e9 / 32768.0;
    localparam real TRIAL_SETTLE_NS = 0.8 * CLOCK_PERIOD_NS;
    localparam real INPUT_SETTLE_NS = 2.25 * CLOCK_PERIOD_NS - TRIAL_SETTLE_NS;

    // SWEEP
    localparam int FULL_SCALE     = 31;
    localparam int POINTS_PER_CODE = 4;
    localparam int SWEEP_CODES    = 34;
    localparam int RUN_CLOCKS     = 40;
    localparam int RESET_CLOCKS   = 3;
    localparam int LAST_ABORT     = 23;

    // OUTPUT BITS OF A SNAPSHOT
    localparam int HOLD_BIT  = 8;
    localparam int CAL_BIT   = 7;
    localparam int SIGN_BIT  = 6;
    localparam int READY_BIT = 0;

    // CHECKS
    localparam int SYNC_CHECK    = 0;
    localparam int HOLD_CHECK    = 1;
    localparam int CAL_CHECK     = 2;
    localparam int TRIAL_CHECK   = 3;
    localparam int RESTORE_CHECK = 4;
    localparam int READY_CHECK   = 5;
    localparam int OUTPUT_CHECK  = 6;
    localparam int SIGN_CHECK    = 7;
    localparam int CODE_CHECK    = 8;
    localparam int RESET_CHECK   = 9;
    localparam int CHECKS        = 10;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    wire        comp;
    logic       hold;
    logic       cal;
    logic       trim_sign;
    logic [4:0] trim;
    logic       ready;

    boult_ctrl controller (
        .clk      (clk),
        .rst_n    (rst_n),
        .comp     (comp),
        .hold     (hold),
        .cal      (cal),
        .trim_sign(trim_sign),
        .trim     (trim),
        .ready    (ready)
    );

    always #(CLOCK_PERIOD_NS / 2.0) clk = ~clk;

    // COMPARATOR MODEL
    // The offset is in DAC steps and a positive one drives COMP high on shorted inputs. TRIM_S high
    // sinks the DAC current on the output side of the first stage and pulls COMP low, TRIM_S low
    // pulls it high. A zero net input resolves at random from a fixed seed, as noise would.
    real    offset = 0.0;
    logic   divider_level = 1'b1;
    integer tie_seed = 1;
    real    net_steps;
    logic   shorted_level;
    wire    inputs_shorted;
    wire    comp_target;

    function automatic real trim_steps(input logic sign, input logic [4:0] magnitude);
        return sign ? -$itor(magnitude) : $itor(magnitude);
    endfunction

    always @(offset or trim_sign or trim) begin
        net_steps = offset + trim_steps(trim_sign, trim);
        if (net_steps > 0.0)
            shorted_level = 1'b1;
        else if (net_steps < 0.0)
            shorted_level = 1'b0;
        else
            shorted_level = $random(tie_seed) & 1;
    end

    // COMP leaves the divider level 2.25 clocks after CAL rises, a little later than the circuit's
    // two, so a controller that samples the sign too early reads the divider.
    assign #(INPUT_SETTLE_NS, 0.0) inputs_shorted = cal;
    assign comp_target = inputs_shorted ? shorted_level : divider_level;
    assign #(TRIAL_SETTLE_NS) comp = comp_target;

    // CHECK RECORD
    string check_name   [CHECKS];
    int    check_runs   [CHECKS];
    int    check_misses [CHECKS];
    string check_first  [CHECKS];
    string start_label;

    task automatic check(input int id, input bit pass, input string message);
        check_runs[id]++;
        if (!pass) begin
            if (check_misses[id] == 0) check_first[id] = {start_label, ": ", message};
            check_misses[id]++;
        end
    endtask

    // OUTPUT LOG
    // Snapshot k holds the outputs through the clock that follows the k-th rising edge after the
    // release, and snapshot 0 the outputs between the release and the first edge.
    logic [8:0] snapshot [0:RUN_CLOCKS];

    function automatic logic [8:0] outputs();
        return {hold, cal, trim_sign, trim, ready};
    endfunction

    function automatic int first_level(input int bit_index, input logic level, input int from);
        for (int k = from; k <= RUN_CLOCKS; k++)
            if (snapshot[k][bit_index] === level) return k;
        return -1;
    endfunction

    function automatic int first_trim(input int from);
        for (int k = from; k <= RUN_CLOCKS; k++)
            if (snapshot[k][5:1] !== 5'b00000) return k;
        return -1;
    endfunction

    function automatic bit steady(input int from, input int to, input logic [8:0] mask, input logic [8:0] value);
        for (int k = from; k < to; k++)
            if ((snapshot[k] & mask) !== (value & mask)) return 1'b0;
        return 1'b1;
    endfunction

    // START SEQUENCE
    task automatic assert_reset(input int clocks);
        @(negedge clk);
        rst_n = 1'b0;
        repeat (clocks) @(posedge clk);
    endtask

    // Releases the reset a third of a clock after a rising edge and logs the given number of edges.
    task automatic release_and_log(input int clocks);
        @(posedge clk);
        #(CLOCK_PERIOD_NS / 3.0);
        rst_n = 1'b1;
        #1;
        snapshot[0] = outputs();
        for (int k = 1; k <= clocks; k++) begin
            @(posedge clk);
            #100;
            snapshot[k] = outputs();
        end
    endtask

    // SEQUENCE AND CODE CHECKS
    task automatic check_start();
        int  hold_rise;
        int  cal_rise;
        int  msb_set;
        int  cal_fall;
        int  hold_fall;
        int  ready_rise;
        int  trial;
        int  position;
        int  final_steps;
        int  best_distance;
        real best_error;
        real error;
        bit  pass;
        logic [8:0] final_outputs;
        logic expected_sign;

        hold_rise  = first_level(HOLD_BIT, 1'b1, 0);
        cal_rise   = first_level(CAL_BIT, 1'b1, 0);
        msb_set    = first_trim(0);
        cal_fall   = cal_rise < 0 ? -1 : first_level(CAL_BIT, 1'b0, cal_rise);
        hold_fall  = hold_rise < 0 ? -1 : first_level(HOLD_BIT, 1'b0, hold_rise);
        ready_rise = first_level(READY_BIT, 1'b1, 0);

        // Synchroniser
        check(SYNC_CHECK, hold_rise == SYNC_CLOCKS + 1 && steady(0, hold_rise, 9'h1ff, 9'h000),
              $sformatf("HOLD rose on clock %0d after the release, expected %0d with all outputs low before",
                        hold_rise, SYNC_CLOCKS + 1));

        // HOLD alone while the LDO settles
        check(HOLD_CHECK, hold_rise >= 0 && cal_rise - hold_rise == HOLD_CLOCKS,
              $sformatf("HOLD alone for %0d clocks, expected %0d", cal_rise - hold_rise, HOLD_CLOCKS));

        // CAL until the sign sample, which also sets the MSB trial
        check(CAL_CHECK, cal_rise >= 0 && msb_set - cal_rise == CAL_CLOCKS + SIGN_CLOCKS,
              $sformatf("sign sampled %0d clocks after CAL rose, expected %0d + %0d",
                        msb_set - cal_rise, CAL_CLOCKS, SIGN_CLOCKS));

        // Five trials from the MSB, two clocks each
        pass = msb_set >= 0 && cal_fall - msb_set == TRIALS * TRIAL_CLOCKS;
        for (trial = 0; trial < TRIALS && pass; trial++) begin
            int start;
            position = 4 - trial;
            start = msb_set + trial * TRIAL_CLOCKS;
            if (start + TRIAL_CLOCKS > RUN_CLOCKS + 1) begin
                pass = 1'b0;
            end else begin
                pass = snapshot[start][1 + position] === 1'b1
                    && (snapshot[start][5:1] & ((5'b00001 << position) - 5'b00001)) === 5'b00000
                    && steady(start, start + TRIAL_CLOCKS, 9'h1ff, snapshot[start]);
            end
        end
        check(TRIAL_CHECK, pass,
              $sformatf("trials from clock %0d to CAL falling on clock %0d, expected %0d trials of %0d clocks from the MSB",
                        msb_set, cal_fall, TRIALS, TRIAL_CLOCKS));

        // Inputs restored with HOLD still high
        check(RESTORE_CHECK, cal_fall >= 0 && hold_fall - cal_fall == RESTORE_CLOCKS,
              $sformatf("HOLD fell %0d clocks after CAL, expected %0d", hold_fall - cal_fall, RESTORE_CLOCKS));

        // READY with HOLD released, then no output moves
        final_outputs = snapshot[RUN_CLOCKS];
        check(READY_CHECK, ready_rise >= 0 && ready_rise == hold_fall
                           && steady(ready_rise, RUN_CLOCKS + 1, 9'h1ff, final_outputs),
              $sformatf("READY rose on clock %0d and HOLD fell on clock %0d, expected together and no change after",
                        ready_rise, hold_fall));

        // Outputs of each step
        pass = hold_rise >= 0 && cal_rise > hold_rise && msb_set > cal_rise && cal_fall > msb_set
               && hold_fall > cal_fall;
        if (pass) begin
            pass = steady(hold_rise, cal_rise, 9'h1ff, 9'h100)
                && steady(cal_rise, msb_set, 9'h1ff, 9'h180)
                && steady(msb_set, cal_fall, 9'h1c1, {2'b11, snapshot[msb_set][SIGN_BIT], 6'b000000})
                && steady(cal_fall, hold_fall, 9'h1ff, {2'b10, snapshot[cal_fall][6:1], 1'b0})
                && snapshot[hold_fall] === {2'b00, snapshot[cal_fall][6:1], 1'b1};
        end
        check(OUTPUT_CHECK, pass, "outputs of a step differ from the sequence table");

        // Sign against the comparator on shorted inputs with no trim
        expected_sign = offset > 0.0;
        check(SIGN_CHECK, msb_set >= 0 && (offset == 0.0 || snapshot[msb_set][SIGN_BIT] === expected_sign),
              $sformatf("TRIM_S %b, expected %b", msb_set >= 0 ? snapshot[msb_set][SIGN_BIT] : 1'bx,
                        expected_sign));

        // Final code within one code of a best one
        final_steps = final_outputs[SIGN_BIT] ? -int'(final_outputs[5:1]) : int'(final_outputs[5:1]);
        best_error = 1.0e9;
        for (int steps = -FULL_SCALE; steps <= FULL_SCALE; steps++) begin
            error = offset + $itor(steps);
            if (error < 0.0) error = -error;
            if (error < best_error) best_error = error;
        end
        best_distance = 1000;
        for (int steps = -FULL_SCALE; steps <= FULL_SCALE; steps++) begin
            error = offset + $itor(steps);
            if (error < 0.0) error = -error;
            if (error == best_error && (final_steps - steps) * (final_steps - steps) < best_distance * best_distance)
                best_distance = final_steps > steps ? final_steps - steps : steps - final_steps;
        end
        check(CODE_CHECK, !$isunknown(final_outputs) && final_outputs[READY_BIT] && best_distance <= 1,
              $sformatf("final trim %0d steps (TRIM_S %b, TRIM %b), %0d codes from the best", final_steps,
                        final_outputs[SIGN_BIT], final_outputs[5:1], best_distance));
    endtask

    // RESET IN THE MIDDLE
    // Pulls RST_N low half a clock after the given edge and checks the outputs at once and while held.
    task automatic abort_after(input int clocks);
        bit pass;

        @(posedge clk);
        #(CLOCK_PERIOD_NS / 3.0);
        rst_n = 1'b1;
        repeat (clocks) @(posedge clk);
        #(CLOCK_PERIOD_NS / 2.0);
        rst_n = 1'b0;
        #1;
        pass = outputs() === 9'h000;
        repeat (RESET_CLOCKS) begin
            @(posedge clk);
            #100;
            pass = pass && outputs() === 9'h000;
        end
        check(RESET_CHECK, pass,
              $sformatf("outputs not all low after RST_N fell half a clock after clock %0d", clocks));
    endtask

    // RUN
    initial begin
        int failures;

        check_name[SYNC_CHECK]    = "sync_clocks";
        check_name[HOLD_CHECK]    = "hold_clocks";
        check_name[CAL_CHECK]     = "cal_clocks";
        check_name[TRIAL_CHECK]   = "trial_clocks";
        check_name[RESTORE_CHECK] = "restore_clocks";
        check_name[READY_CHECK]   = "ready_step";
        check_name[OUTPUT_CHECK]  = "step_outputs";
        check_name[SIGN_CHECK]    = "trim_sign";
        check_name[CODE_CHECK]    = "trim_code";
        check_name[RESET_CHECK]   = "reset_outputs";
        for (int id = 0; id < CHECKS; id++) begin
            check_runs[id] = 0;
            check_misses[id] = 0;
        end

        // Offset sweep in quarter codes past full scale, with the divider high and then low
        for (int level = 1; level >= 0; level--) begin
            for (int point = -SWEEP_CODES * POINTS_PER_CODE; point <= SWEEP_CODES * POINTS_PER_CODE; point++) begin
                divider_level = level[0];
                offset = $itor(point) / $itor(POINTS_PER_CODE);
                start_label = $sformatf("offset %0.2f, divider %0d", offset, level);
                assert_reset(RESET_CLOCKS);
                release_and_log(RUN_CLOCKS);
                check_start();
            end
        end

        // Reset at every clock of a start, then a fresh start at an offset of the other sign
        divider_level = 1'b1;
        for (int clocks = 1; clocks <= LAST_ABORT; clocks++) begin
            offset = 17.25 - $itor(clocks) / 2.0;
            assert_reset(RESET_CLOCKS);
            start_label = $sformatf("reset after clock %0d at offset %0.2f", clocks, offset);
            abort_after(clocks);
            offset = -offset - 0.5;
            start_label = $sformatf("start after a reset at clock %0d, offset %0.2f", clocks, offset);
            release_and_log(RUN_CLOCKS);
            check_start();
        end

        // Second start after READY and a reset
        offset = 20.5;
        start_label = "first of two starts, offset 20.50";
        assert_reset(RESET_CLOCKS);
        release_and_log(RUN_CLOCKS);
        check_start();
        offset = -9.75;
        start_label = "second start after READY and a reset, offset -9.75";
        assert_reset(RESET_CLOCKS);
        release_and_log(RUN_CLOCKS);
        check_start();

        // Report
        failures = 0;
        for (int id = 0; id < CHECKS; id++) begin
            if (check_runs[id] == 0) begin
                failures++;
                $display("FAIL %s: never evaluated", check_name[id]);
            end else if (check_misses[id] != 0) begin
                failures++;
                $display("FAIL %s: %0d of %0d missed, first at %s", check_name[id], check_misses[id],
                         check_runs[id], check_first[id]);
            end
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
