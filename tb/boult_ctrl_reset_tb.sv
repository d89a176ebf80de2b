// Reset test of the start-up controller that counts unknown outputs once the reset has been applied.

`timescale 1ns / 1ps

module boult_ctrl_reset_tb;

    localparam real CLOCK_PERIOD_NS = 1.0e9 / 32768.0;
    localparam int  POWER_UP_CLOCKS = 2;
    localparam int  RESET_CLOCKS    = 3;
    localparam int  RUN_CLOCKS      = 30;
    localparam int  ABORT_CLOCKS    = 14;
    localparam real OFFSET_STEPS    = 5.5;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       comp;
    logic       hold;
    logic       cal;
    logic       trim_sign;
    logic [4:0] trim;
    logic       ready;

    int unknown_outputs = 0;
    int checkpoints = 0;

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

    // COMPARATOR
    // COMP is left unknown wherever the controller must not read it: in reset, on the divider, and
    // for the two clocks the comparator takes to leave the divider level once CAL has shorted it.
    wire shorted;

    assign #(2.25 * CLOCK_PERIOD_NS, 0.0) shorted = cal;

    always @* begin
        if (shorted === 1'b1 && cal === 1'b1)
            comp = OFFSET_STEPS + (trim_sign ? -$itor(trim) : $itor(trim)) > 0.0;
        else
            comp = 1'bx;
    end

    // CHECKPOINTS
    task automatic count_unknown(input string where);
        logic [8:0] outputs;
        string      names [9];

        names = '{"ready", "trim[0]", "trim[1]", "trim[2]", "trim[3]", "trim[4]", "trim_sign", "cal", "hold"};
        outputs = {hold, cal, trim_sign, trim, ready};
        checkpoints++;
        for (int index = 0; index < 9; index++) begin
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                unknown_outputs++;
                $display("UNKNOWN %s is %b %s", names[index], outputs[index], where);
            end
        end
    endtask

    task automatic sample_clocks(input int clocks, input string first, input string each, input string name);
        #1 count_unknown($sformatf("%s, %s", first, name));
        for (int clock = 1; clock <= clocks; clock++) begin
            @(posedge clk);
            #100 count_unknown($sformatf("%s %0d, %s", each, clock, name));
        end
    endtask

    task automatic run_after_release(input string name);
        sample_clocks(RUN_CLOCKS, "just after the release", "after clock", name);
    endtask

    task automatic hold_reset(input string name);
        sample_clocks(RESET_CLOCKS, "as RST_N fell", "in reset at clock", name);
    endtask

    // RUN
    initial begin
        // Power-up with RST_N unknown, then low with the clock running
        repeat (POWER_UP_CLOCKS) @(posedge clk);
        #(CLOCK_PERIOD_NS / 4.0);
        rst_n = 1'b0;
        hold_reset("power-up");

        // Release between edges
        #(CLOCK_PERIOD_NS / 4.0);
        rst_n = 1'b1;
        run_after_release("release a quarter clock after an edge");

        // Reset after READY, then again in the search, both released on a rising edge
        @(negedge clk);
        rst_n = 1'b0;
        hold_reset("after READY");
        @(posedge clk);
        rst_n = 1'b1;
        repeat (ABORT_CLOCKS) @(posedge clk);
        #(CLOCK_PERIOD_NS / 3.0);
        rst_n = 1'b0;
        hold_reset("in the search");
        @(posedge clk);
        rst_n = 1'b1;
        run_after_release("release on a rising edge");

        // Reset pulse shorter than a clock, released while the clock is low
        repeat (ABORT_CLOCKS) @(posedge clk);
        #(CLOCK_PERIOD_NS / 8.0);
        rst_n = 1'b0;
        #1 count_unknown("as a short RST_N pulse fell");
        #1000;
        rst_n = 1'b1;
        run_after_release("release 1 us after a short pulse");

        $display("checkpoints: %0d", checkpoints);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
