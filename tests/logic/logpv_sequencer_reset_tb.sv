`timescale 1ns / 1ns

module logpv_sequencer_reset_tb;

    parameter int ROWS = 4;
    parameter int FRAME_CYCLES = 600;
    parameter int SETTLE_CYCLES = 20;
    parameter int WAKE_CYCLES = 30;

    logic        clk = 1'b0;
    logic        clock_on = 1'b0;
    logic        rst_n = 1'bx;
    logic        run = 1'bx;
    logic        fast = 1'bx;
    logic [63:0] sel;
    logic [63:0] rst_row;
    logic        park;
    logic        phi1;
    logic        phi2;
    logic        phi3;
    logic        fast_q;
    logic [5:0]  row;
    logic        valid;
    logic        power_down;

    logpv_sequencer #(
        .ROWS(ROWS),
        .FRAME_CYCLES(FRAME_CYCLES),
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .WAKE_CYCLES(WAKE_CYCLES)
    ) dut (.*);

    always #50 if (clock_on) clk = ~clk;

    localparam int WIDTH = 64 + 64 + 5 + 6 + 2;

    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] unknown = '0;

    assign outputs = {sel, rst_row, park, phi1, phi2, phi3, fast_q, row, valid, power_down};

    task automatic sample();
        for (int i = 0; i < WIDTH; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
    endtask

    initial begin
        int count;

        // reset asserted before the clock runs, inputs still unknown
        #10 rst_n = 1'b0;
        #1 sample();
        clock_on = 1'b1;
        repeat (4) begin
            @(negedge clk);
            sample();
        end

        // release and run through the first frames of both speeds
        run = 1'b1;
        fast = 1'b1;
        @(posedge clk);
        #10 rst_n = 1'b1;
        repeat (3 * FRAME_CYCLES) begin
            @(negedge clk);
            sample();
        end
        fast = 1'b0;
        repeat (2 * FRAME_CYCLES + 2 * ROWS * 380) begin
            @(negedge clk);
            sample();
        end

        // through a power-down and the next wake-up
        run = 1'b0;
        repeat (FRAME_CYCLES + ROWS * 380) begin
            @(negedge clk);
            sample();
        end
        run = 1'b1;
        repeat (FRAME_CYCLES + WAKE_CYCLES) begin
            @(negedge clk);
            sample();
        end

        count = $countones(unknown);
        $display("reset_unknowns = %0d", count);
        if (count != 0)
            $fatal(1, "unknown outputs after reset: %b", unknown);
        $finish;
    end

endmodule
