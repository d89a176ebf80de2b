// Start-up controller that trims the storage monitor's comparator offset by successive approximation.

module boult_ctrl #(
    parameter int SETTLE_CLOCKS  = 3,  // LDO within 2% after the reset is released
    parameter int INPUT_CLOCKS   = 3,  // comparator onto the shorted inputs
    parameter int TRIAL_CLOCKS   = 2,  // one trim trial
    parameter int RESTORE_CLOCKS = 2   // comparator back on the divider
) (
    input  logic       clk,
    input  logic       rst_n,          // power-on reset and RST_N, asynchronous
    input  logic       comp,           // monitor comparator, down-shifted
    output logic       hold,
    output logic       cal,
    output logic       trim_sign,
    output logic [4:0] trim,
    output logic       ready
);

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        INPUTS,
        SIGN,
        SEARCH,
        RESTORE,
        DONE
    } state_t;

    state_t     state;
    logic [3:0] count;
    logic [2:0] position;
    logic       first;
    logic       reset_meta;
    logic       reset_sync;

    // RESET SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_sync <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_sync <= reset_meta;
        end
    end

    // SEQUENCE
    // The comparator has had a whole clock to settle on each trial, so comp is sampled without a
    // synchroniser to keep the search at one clock a bit.
    always_ff @(posedge clk or negedge reset_sync) begin
        if (!reset_sync) begin
            state     <= IDLE;
            count     <= '0;
            position  <= '0;
            first     <= 1'b0;
            hold      <= 1'b0;
            cal       <= 1'b0;
            trim_sign <= 1'b0;
            trim      <= '0;
            ready     <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    hold  <= 1'b1;
                    count <= 4'(SETTLE_CLOCKS - 1);
                    state <= SETTLE;
                end

                SETTLE: begin
                    if (count == 0) begin
                        cal   <= 1'b1;
                        count <= 4'(INPUT_CLOCKS - 1);
                        state <= INPUTS;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                // The comparator takes about two clocks to leave the divider level once its
                // inputs are shorted, so the sign is sampled only after INPUT_CLOCKS.
                INPUTS: begin
                    if (count == 0) begin
                        state <= SIGN;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                SIGN: begin
                    first     <= comp;
                    trim_sign <= comp;
                    trim      <= 5'b10000;
                    position  <= 3'd4;
                    count     <= 4'(TRIAL_CLOCKS - 1);
                    state     <= SEARCH;
                end

                SEARCH: begin
                    if (count != 0) begin
                        count <= count - 1'b1;
                    end else begin
                        // A trial that flips the comparator overshoots, so its bit is cleared.
                        if (comp != first) trim[position] <= 1'b0;
                        if (position == 0) begin
                            cal   <= 1'b0;
                            count <= 4'(RESTORE_CLOCKS - 1);
                            state <= RESTORE;
                        end else begin
                            trim[position - 1'b1] <= 1'b1;
                            position <= position - 1'b1;
                            count    <= 4'(TRIAL_CLOCKS - 1);
                        end
                    end
                end

                RESTORE: begin
                    if (count == 0) begin
                        hold  <= 1'b0;
                        ready <= 1'b1;
                        state <= DONE;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                default: state <= DONE;
            endcase
        end
    end

endmodule
