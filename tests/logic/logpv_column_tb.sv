`timescale 1ns / 1ns

module logpv_column_tb;

    parameter int  ROWS = 64;
    parameter int  FRAME_CYCLES = 50000;
    parameter int  SETTLE_CYCLES = 200;
    parameter int  WAKE_CYCLES = 500;
    parameter int  FRAMES = 2;
    parameter real TEMP_C = 27.0;
    parameter real VDD = 1.8;

    localparam real TOLERANCE = 2e-3;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        run = 1'b0;
    logic        fast = 1'b1;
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
    real         iph [64];
    real         vdd = VDD;
    real         temp_c = TEMP_C;
    real         out;

    logpv_sequencer #(
        .ROWS(ROWS),
        .FRAME_CYCLES(FRAME_CYCLES),
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .WAKE_CYCLES(WAKE_CYCLES)
    ) dut (.*);

    logpv_column_model #(.ROWS(ROWS)) column (
        .sel, .rst_row, .park, .phi1, .phi2, .phi3, .fast_q, .power_down, .iph, .vdd, .temp_c, .out
    );

    logpv_sequencer_checker #(
        .ROWS(ROWS),
        .FRAME_CYCLES(FRAME_CYCLES),
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .WAKE_CYCLES(WAKE_CYCLES)
    ) monitor (.*);

    always #50 clk = ~clk;

    // rows lit from 10 pA to 10 nA, evenly in log
    initial
        for (int k = 0; k < 64; k++)
            iph[k] = 1e-11 * 10.0 ** (3.0 * (k < ROWS ? k : 0) / (ROWS > 1 ? ROWS - 1 : 1));

    // Each read is held to the model's law when valid rises and on its last cycle. The law holds
    // for a row reset a whole frame before its signal read, so the first frame after the
    // sequencer's own reset is read but not held to it. The first frame after a power-down is
    // held like any other, because run stays low for a frame period and the rows have settled.
    int   reads = 0;
    int   reads_slow = 0;
    int   reads_held = 0;
    real  worst_error = 0.0;
    bit   reset_before [64];
    bit   signal_settled;
    bit   read_settled;
    int   read_row;
    logic read_fast;
    real  read_last;
    logic prev_valid = 1'b0;
    logic prev_phi1 = 1'b0;
    logic [63:0] prev_rst_row = '0;

    task automatic check_read(input string when, input real value);
        real expected;
        real error;
        expected = column.law(iph[read_row], temp_c, read_fast);
        error = value - expected;
        if ((error < 0.0 ? -error : error) > (worst_error < 0.0 ? -worst_error : worst_error))
            worst_error = error;
        if (error > TOLERANCE || error < -TOLERANCE)
            monitor.fail($sformatf("row %0d %s reads %.4f V %s, law %.4f V", read_row,
                                   read_fast ? "fast" : "slow", value, when, expected));
    endtask

    always @(negedge clk) begin
        if (!rst_n) begin
            for (int k = 0; k < 64; k++)
                reset_before[k] = 1'b0;
        end else begin
            if (phi1 && !prev_phi1) begin
                signal_settled = 1'b0;
                for (int k = 0; k < 64; k++)
                    if (sel[k])
                        signal_settled = reset_before[k];
            end
            if (rst_row != prev_rst_row)
                for (int k = 0; k < 64; k++)
                    if (prev_rst_row[k] && !rst_row[k])
                        reset_before[k] = 1'b1;

            if (valid && !prev_valid) begin
                read_row = row;
                read_fast = fast_q;
                read_settled = signal_settled;
                reads++;
                reads_slow += !fast_q;
                reads_held += read_settled;
                if (read_settled)
                    check_read("as valid rises", out);
            end
            if (!valid && prev_valid && read_settled)
                check_read("at the end of valid", read_last);
        end
        read_last = out;
        prev_valid = valid;
        prev_phi1 = phi1;
        prev_rst_row = rst_row;
    end

    initial begin
        repeat (5) @(posedge clk);
        rst_n = 1'b1;
        run = 1'b1;

        // fast frames, then slow requested halfway through a frame
        wait (monitor.frames_done == FRAMES);
        repeat (ROWS / 2 + 1) @(posedge phi1);
        fast = 1'b0;

        // run falls halfway through the last slow frame, and rises a frame period into the
        // power-down with fast requested, so that the first frame after the wake-up is fast
        wait (monitor.frames_done == 2 * FRAMES);
        repeat (ROWS / 2 + 1) @(posedge phi1);
        run = 1'b0;
        @(posedge power_down);
        repeat (FRAME_CYCLES) @(posedge clk);
        fast = 1'b1;
        run = 1'b1;
        wait (monitor.frames_done == 2 * FRAMES + 2);
        @(posedge valid);
        repeat (2) @(posedge clk);

        if (reads != (2 * FRAMES + 2) * ROWS || reads_slow != FRAMES * ROWS ||
            reads_held != (2 * FRAMES + 1) * ROWS)
            monitor.fail($sformatf("%0d reads, %0d of them slow and %0d held to the law, expected %0d, %0d and %0d",
                                   reads, reads_slow, reads_held, (2 * FRAMES + 2) * ROWS, FRAMES * ROWS,
                                   (2 * FRAMES + 1) * ROWS));
        if (monitor.power_downs != 1 || monitor.wakes != 2)
            monitor.fail($sformatf("%0d power-downs and %0d wake-ups, expected 1 and 2", monitor.power_downs,
                                   monitor.wakes));
        $display("reads = %0d", reads);
        $display("reads_held = %0d", reads_held);
        $display("worst_read_error_mv = %.3f", worst_error * 1e3);
        $display("failures = %0d", monitor.failures);
        $finish;
    end

    initial begin
        #(64'd100 * (FRAME_CYCLES + SETTLE_CYCLES + WAKE_CYCLES + 1000) * (2 * FRAMES + 5));
        monitor.fail("test timed out");
        $display("failures = %0d", monitor.failures);
        $finish;
    end

endmodule
