`timescale 1ns / 1ns

module logpv_sequencer #(
    parameter int ROWS = 64,
    parameter int FRAME_CYCLES = 50000,
    parameter int SETTLE_CYCLES = 200,
    parameter int WAKE_CYCLES = 500
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        fast,
    output logic [63:0] sel,
    output logic [63:0] rst_row,
    output logic        park,
    output logic        phi1,
    output logic        phi2,
    output logic        phi3,
    output logic        fast_q,
    output logic [5:0]  row,
    output logic        valid,
    output logic        power_down
);

    localparam int LONGEST_WAIT = SETTLE_CYCLES > WAKE_CYCLES ? SETTLE_CYCLES : WAKE_CYCLES;
    localparam int STEP_BITS = $clog2(LONGEST_WAIT > 150 ? LONGEST_WAIT + 1 : 151);
    localparam int FRAME_BITS = $clog2(FRAME_CYCLES + 1);
    localparam logic [5:0] LAST_ROW = 6'(ROWS - 1);

    typedef enum logic [3:0] {
        POWER_DOWN,
        WAKE,
        IDLE,
        DOWN_GAP,
        SETTLE,
        PARK_LEAD,
        PARK_DARK,
        PARK_GAP,
        SIGNAL,
        SIGNAL_GAP,
        DARK,
        DARK_GAP,
        EVALUATE,
        EVALUATE_GAP
    } step_t;

    // reset release and input synchronisers
    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] run_sync;
    logic [1:0] fast_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            run_sync  <= 2'b00;
            fast_sync <= 2'b00;
        end else begin
            run_sync  <= {run_sync[0], run};
            fast_sync <= {fast_sync[0], fast};
        end
    end

    // step lengths of the current speed
    logic [STEP_BITS-1:0] signal_cycles;
    logic [STEP_BITS-1:0] gap_cycles;
    logic [STEP_BITS-1:0] dark_cycles;
    logic [STEP_BITS-1:0] evaluate_cycles;
    logic [STEP_BITS-1:0] valid_delay;

    always_comb begin
        if (fast_q) begin
            signal_cycles   = STEP_BITS'(20);
            gap_cycles      = STEP_BITS'(1);
            dark_cycles     = STEP_BITS'(16);
            evaluate_cycles = STEP_BITS'(11);
            valid_delay     = STEP_BITS'(11);
        end else begin
            signal_cycles   = STEP_BITS'(150);
            gap_cycles      = STEP_BITS'(5);
            dark_cycles     = STEP_BITS'(100);
            evaluate_cycles = STEP_BITS'(115);
            valid_delay     = STEP_BITS'(115);
        end
    end

    // step sequence
    step_t                 step;
    step_t                 step_next;
    logic [STEP_BITS-1:0]  count;
    logic [FRAME_BITS-1:0] frame_count;
    logic [5:0]            row_index;
    logic                  step_done;
    logic                  running;
    logic                  frame_due;
    logic                  speed_change;

    assign running      = run_sync[1];
    assign frame_due    = running && (frame_count >= FRAME_BITS'(FRAME_CYCLES - 1));
    assign speed_change = fast_sync[1] != fast_q;

    always_comb begin
        case (step)
            WAKE:         step_done = count == STEP_BITS'(WAKE_CYCLES - 1);
            DOWN_GAP:     step_done = count == gap_cycles - 1'b1;
            SETTLE:       step_done = count == STEP_BITS'(SETTLE_CYCLES - 1);
            PARK_LEAD:    step_done = count == gap_cycles - 1'b1;
            PARK_DARK:    step_done = count == dark_cycles - 1'b1;
            PARK_GAP:     step_done = count == gap_cycles - 1'b1;
            SIGNAL:       step_done = count == signal_cycles - 1'b1;
            SIGNAL_GAP:   step_done = count == gap_cycles - 1'b1;
            DARK:         step_done = count == dark_cycles - 1'b1;
            DARK_GAP:     step_done = count == gap_cycles - 1'b1;
            EVALUATE:     step_done = count == evaluate_cycles - 1'b1;
            EVALUATE_GAP: step_done = count == gap_cycles - 1'b1;
            default:      step_done = 1'b0;
        endcase
    end

    always_comb begin
        step_next = step;
        case (step)
            POWER_DOWN:
                if (running && WAKE_CYCLES > 0)
                    step_next = WAKE;
                else if (running)
                    step_next = PARK_LEAD;
            WAKE:         if (step_done) step_next = PARK_LEAD;
            IDLE:
                if (!running)
                    step_next = DOWN_GAP;
                else if (frame_due && speed_change && SETTLE_CYCLES > 0)
                    step_next = SETTLE;
                else if (frame_due)
                    step_next = PARK_LEAD;
            DOWN_GAP:     if (step_done) step_next = POWER_DOWN;
            SETTLE:       if (step_done) step_next = PARK_LEAD;
            PARK_LEAD:    if (step_done) step_next = PARK_DARK;
            PARK_DARK:    if (step_done) step_next = PARK_GAP;
            PARK_GAP:     if (step_done) step_next = SIGNAL;
            SIGNAL:       if (step_done) step_next = SIGNAL_GAP;
            SIGNAL_GAP:   if (step_done) step_next = DARK;
            DARK:         if (step_done) step_next = DARK_GAP;
            DARK_GAP:     if (step_done) step_next = EVALUATE;
            EVALUATE:
                if (step_done && row_index == LAST_ROW)
                    step_next = IDLE;
                else if (step_done)
                    step_next = EVALUATE_GAP;
            EVALUATE_GAP: if (step_done) step_next = SIGNAL;
            default:      step_next = POWER_DOWN;
        endcase
    end

    // a frame starts where it is due, or as power_down falls, and takes the requested speed there
    logic frame_start;

    assign frame_start = (step == IDLE && frame_due) || (step == POWER_DOWN && running);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            step        <= POWER_DOWN;
            count       <= '0;
            frame_count <= FRAME_BITS'(FRAME_CYCLES - 1);
            row_index   <= '0;
            fast_q      <= 1'b0;
        end else begin
            step  <= step_next;
            count <= step_next != step ? '0 : count + 1'b1;

            if (frame_start)
                frame_count <= '0;
            else if (frame_count < FRAME_BITS'(FRAME_CYCLES - 1))
                frame_count <= frame_count + 1'b1;

            if (frame_start)
                fast_q <= fast_sync[1];

            if (frame_start)
                row_index <= '0;
            else if (step == EVALUATE && step_next == EVALUATE_GAP)
                row_index <= row_index + 1'b1;
        end
    end

    // line drivers, each straight from a flop so that no decode glitch reaches a switch
    logic row_selected;
    logic row_reset;
    logic dark_read;
    logic evaluate_high;

    always_comb begin
        row_selected  = 1'b0;
        row_reset     = 1'b0;
        dark_read     = 1'b0;
        evaluate_high = 1'b0;
        case (step_next)
            IDLE, SETTLE, EVALUATE: evaluate_high = 1'b1;
            POWER_DOWN, WAKE:       dark_read = 1'b1;
            PARK_DARK:              dark_read = 1'b1;
            SIGNAL, SIGNAL_GAP:     row_selected = 1'b1;
            DARK: begin
                row_selected = 1'b1;
                row_reset    = 1'b1;
                dark_read    = 1'b1;
            end
            DARK_GAP: begin
                row_selected = 1'b1;
                row_reset    = 1'b1;
            end
            default: ;
        endcase
    end

    // Reset holds the column powered down with phi2 high, so that x is tied to out. A reset
    // asserted inside a frame raises phi2 as phi1 or phi3 falls, with no gap, and loses that read.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            sel        <= '0;
            rst_row    <= '0;
            park       <= 1'b0;
            phi1       <= 1'b0;
            phi2       <= 1'b1;
            phi3       <= 1'b0;
            row        <= '0;
            valid      <= 1'b0;
            power_down <= 1'b1;
        end else begin
            sel        <= row_selected ? 64'd1 << row_index : '0;
            rst_row    <= row_reset ? 64'd1 << row_index : '0;
            park       <= step_next == PARK_DARK || step_next == WAKE;
            phi1       <= step_next == SIGNAL;
            phi2       <= dark_read;
            phi3       <= evaluate_high;
            power_down <= step_next == POWER_DOWN;

            // valid rises as phi3 falls, and falls at the next phi2 or as the idle ends, where phi3 falls or
            // the speed changes. An ADC's sampling capacitor pulls on out, and a fall of phi3 before out has
            // recovered freezes the error into C_sig and C_dark.
            if (step == EVALUATE && count == valid_delay - 1'b1) begin
                valid <= 1'b1;
                row   <= row_index;
            end else if (dark_read || (step == IDLE && (frame_due || !running))) begin
                valid <= 1'b0;
            end
        end
    end

endmodule
