// Start-up sequence and SAR calibration of the zero-crossing detector trim.
`timescale 1ns / 1ps

module cal_ctrl (
    input  logic       clk,
    input  logic       en,          // asynchronous, low resets everything
    input  logic       bias_ok,
    input  logic       cmp_low,     // OUT below the comparator threshold
    input  logic       late,        // polarity latch: SW2 opened after the zero crossing
    input  logic       timeout,     // phase B ended on the sequencer timeout
    input  logic       pulse_done,
    output logic       run,         // releases the sequencer
    output logic       startup,     // comparator threshold at VREF - 100 mV
    output logic       cal_mode,
    output logic       cal_pulse,
    output logic       cal_done,
    output logic [4:0] trim
);

    localparam logic [4:0] MID_CODE = 5'd16;
    localparam int SETTLE_CLOCKS = 4;    // comparator wake-up after bias_ok
    localparam int WATCHDOG_CLOCKS = 64;

    typedef enum logic [2:0] {
        WAIT_BIAS,
        SETTLE,
        SOFT_START,
        CALIBRATE,
        DONE
    } state_t;

    // RESET SYNCHRONISER
    logic [1:0] reset_sync;
    logic rst_n;

    always_ff @(posedge clk or negedge en) begin
        if (!en) reset_sync <= 2'b00;
        else     reset_sync <= {reset_sync[0], 1'b1};
    end
    assign rst_n = reset_sync[1];

    // CLOCK GATE
    // The enable is latched while the clock is low, so the gated clock has no glitch.
    logic clock_enable, enable_latch, gated_clk;

    always_latch begin
        if (!clk) enable_latch = clock_enable;
    end
    assign gated_clk = clk & enable_latch;

    // INPUT SYNCHRONISERS
    logic [1:0] bias_sync, cmp_sync;

    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_sync <= 2'b00;
            cmp_sync  <= 2'b11;
        end else begin
            bias_sync <= {bias_sync[0], bias_ok};
            cmp_sync  <= {cmp_sync[0], cmp_low};
        end
    end

    // SEARCH
    state_t state;
    logic [2:0] bit_index;
    logic [1:0] late_votes, early_votes;
    logic [6:0] watchdog;
    logic [2:0] settle_count;
    logic fired;
    logic vote_valid, bit_decided, search_over, watchdog_over, fire;

    assign vote_valid    = (state == CALIBRATE) && fired && pulse_done && !timeout;
    assign bit_decided   = vote_valid && (late ? late_votes == 2'd2 : early_votes == 2'd2);
    assign search_over   = bit_decided && bit_index == 3'd0;
    assign watchdog_over = (state == CALIBRATE) && watchdog == WATCHDOG_CLOCKS[6:0] - 7'd1 && cmp_sync[1];

    // A pulse is forced only while OUT is below VREF, and never over one that is still running.
    assign fire = (state == CALIBRATE) && cmp_sync[1] && !(fired && !pulse_done)
                  && !search_over && !watchdog_over;

    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= WAIT_BIAS;
            trim         <= MID_CODE;
            bit_index    <= 3'd4;
            late_votes   <= 2'd0;
            early_votes  <= 2'd0;
            watchdog     <= 7'd0;
            settle_count <= 3'd0;
            fired        <= 1'b0;
        end else begin
            // fired holds until the pulse reports done, so a late pulse_done still votes and
            // no pulse is requested over an unfinished one
            fired <= fire || (fired && !pulse_done);

            case (state)
                WAIT_BIAS: if (bias_sync[1]) state <= SETTLE;

                SETTLE: begin
                    settle_count <= settle_count + 3'd1;
                    if (settle_count == SETTLE_CLOCKS[2:0] - 3'd1) state <= SOFT_START;
                end

                SOFT_START: if (!cmp_sync[1]) state <= CALIBRATE;

                CALIBRATE: begin
                    // clocks skipped while OUT is above VREF do not count
                    if (cmp_sync[1]) watchdog <= watchdog + 7'd1;

                    if (watchdog_over && !search_over) begin
                        trim  <= MID_CODE;
                        state <= DONE;
                    end else if (bit_decided) begin
                        late_votes  <= 2'd0;
                        early_votes <= 2'd0;
                        if (late) trim[bit_index] <= 1'b0;
                        if (bit_index == 3'd0) begin
                            state <= DONE;
                        end else begin
                            trim[bit_index - 3'd1] <= 1'b1;
                            bit_index <= bit_index - 3'd1;
                        end
                    end else if (vote_valid) begin
                        if (late) late_votes  <= late_votes + 2'd1;
                        else      early_votes <= early_votes + 2'd1;
                    end
                end

                default: ;
            endcase
        end
    end

    // OUTPUTS
    // cal_pulse rises at the clock edge that fires and falls at the next falling edge.
    logic toggle_rise, toggle_fall;

    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n)    toggle_rise <= 1'b0;
        else if (fire) toggle_rise <= ~toggle_rise;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) toggle_fall <= 1'b0;
        else        toggle_fall <= toggle_rise;
    end

    assign cal_pulse    = toggle_rise ^ toggle_fall;
    // The sequencer waits for the bias and the comparator to settle: cmp_low is asserted
    // while the comparator is unbiased, and would otherwise fire pulses at enable.
    assign run          = (state == SOFT_START) || (state == CALIBRATE) || (state == DONE);
    assign startup      = (state == WAIT_BIAS) || (state == SETTLE) || (state == SOFT_START);
    assign cal_mode     = (state == CALIBRATE);
    assign cal_done     = (state == DONE);
    assign clock_enable = (state != DONE);

endmodule
