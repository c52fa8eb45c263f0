module okefa_tune_logic #(
    // reference periods of blank before the first window after a tune-high, 2 us at 2 MHz
    parameter logic [3:0] FIRST_BLANK = 4'd4,
    // reference periods of blank after a decision, counted from the first period start after the
    // strobe, so that the blank lasts SETTLE and three quarters periods, 0.375 us, and a search
    // 15.25 us; the replica's pole settles in about 0.15 us, and vreg settled to 0.04 mV 0.3 us
    // after a step of 137 mV
    parameter logic [3:0] SETTLE = 4'd0,
    // reference periods integrated for a decision; the comparator's offset of a few mV stands
    // against about 145 mV a degree of replica phase after two periods
    parameter logic [3:0] WINDOW = 4'd2
) (
    input  logic       clk,
    input  logic       en,
    input  logic       tune,
    input  logic [2:0] trim,
    input  logic       decision,
    output logic [2:0] coarse,
    output logic [5:0] fine,
    output logic       fine_en,
    output logic       replica_en,
    output logic       detector_en,
    output logic [7:0] phase,
    output logic       dump,
    output logic       strobe
);

    localparam logic [8:0] MIDSCALE = 9'd256;
    localparam logic [8:0] TOP_CODE = 9'd511;
    localparam logic [3:0] SEARCH_DECISIONS = 4'd9;

    // divider states: phase[0] rises on the edge that leaves PERIOD_START,
    // and the strobe lasts four clk cycles from there
    localparam logic [7:0] PERIOD_START = 8'h01;
    localparam logic [7:0] STROBE_END = 8'h1f;

    typedef enum logic [1:0] {PARK, BLANK, INTEGRATE, COMPARE} step_state_t;

    step_state_t state;
    logic        tune_meta, tune_sync;
    logic        gate_open, gclk;
    logic        servo, active;
    logic [7:0]  johnson;
    logic [3:0]  periods;
    logic        first_blank;
    logic [8:0]  code, raise_trial, lower_trial;
    logic [3:0]  decisions;
    logic [8:0]  step, raised, lowered;
    logic [9:0]  raised_sum;
    logic        period_start;

    // tune synchroniser, the only flops on the free-running clock
    always_ff @(posedge clk or negedge en)
        if (!en) {tune_sync, tune_meta} <= 2'b00;
        else {tune_sync, tune_meta} <= {tune_meta, tune};

    // clock gate
    // The gate stays open while a step is in progress, so that a falling tune
    // parks the step before the clock stops. No gated edge comes within two clk
    // cycles of en rising, because tune_sync starts cleared, so the asynchronous
    // clear needs no release synchroniser.
    always_latch
        if (!clk) gate_open = tune_sync || state != PARK;

    assign gclk = clk & gate_open;

    // next trials
    assign step = decisions < 4'd8 ? 9'd128 >> decisions : 9'd1;
    assign raised_sum = code + step;
    assign raised = raised_sum[9] ? TOP_CODE : raised_sum[8:0];
    assign lowered = code < step ? 9'd0 : code - step;

    always_ff @(posedge gclk or negedge en)
        if (!en) begin
            raise_trial <= MIDSCALE;
            lower_trial <= MIDSCALE;
        end else begin
            raise_trial <= raised;
            lower_trial <= lowered;
        end

    // step sequencer and decided code
    assign period_start = johnson == PERIOD_START;

    always_ff @(posedge gclk or negedge en)
        if (!en) begin
            state <= PARK;
            servo <= 1'b0;
            active <= 1'b0;
            first_blank <= 1'b1;
            code <= MIDSCALE;
            decisions <= 4'd0;
            johnson <= 8'd0;
            periods <= 4'd0;
            phase <= 8'd0;
            dump <= 1'b1;
            strobe <= 1'b0;
        end else if (!tune_sync) begin
            // park without a decision
            state <= PARK;
            active <= 1'b0;
            first_blank <= 1'b1;
            johnson <= 8'd0;
            periods <= 4'd0;
            phase <= 8'd0;
            dump <= 1'b1;
            strobe <= 1'b0;
        end else begin
            johnson <= {johnson[6:0], ~johnson[7]};
            phase <= {~johnson[6], ~johnson[4], ~johnson[2], ~johnson[0],
                      johnson[6], johnson[4], johnson[2], johnson[0]};

            case (state)
                PARK: begin
                    state <= BLANK;
                    servo <= 1'b1;
                    active <= 1'b1;
                    if (decisions != SEARCH_DECISIONS) begin
                        code <= MIDSCALE;
                        decisions <= 4'd0;
                    end
                end

                BLANK:
                    if (period_start) begin
                        if (periods == (first_blank ? FIRST_BLANK : SETTLE)) begin
                            state <= INTEGRATE;
                            dump <= 1'b0;
                            first_blank <= 1'b0;
                            periods <= 4'd1;
                        end else begin
                            periods <= periods + 4'd1;
                        end
                    end

                INTEGRATE:
                    if (period_start) begin
                        if (periods == WINDOW) begin
                            state <= COMPARE;
                            strobe <= 1'b1;
                        end else begin
                            periods <= periods + 4'd1;
                        end
                    end

                COMPARE:
                    if (johnson == STROBE_END) begin
                        state <= BLANK;
                        strobe <= 1'b0;
                        dump <= 1'b1;
                        periods <= 4'd0;
                        code <= decision ? raise_trial : lower_trial;
                        if (decisions != SEARCH_DECISIONS) decisions <= decisions + 4'd1;
                    end

                default: state <= PARK;
            endcase
        end

    // outputs
    assign coarse = servo ? code[8:6] : trim;
    assign fine = code[5:0];
    assign fine_en = servo;
    assign replica_en = active;
    assign detector_en = active;

endmodule
