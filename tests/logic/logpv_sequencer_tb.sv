`timescale 1ns / 1ns

module logpv_sequencer_tb;

    parameter int ROWS = 4;
    parameter int FRAME_CYCLES = 2500;
    parameter int SETTLE_CYCLES = 200;
    parameter int WAKE_CYCLES = 300;
    parameter int FRAMES = 3;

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

    logpv_sequencer #(
        .ROWS(ROWS),
        .FRAME_CYCLES(FRAME_CYCLES),
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .WAKE_CYCLES(WAKE_CYCLES)
    ) dut (.*);

    always #50 clk = ~clk;

    logpv_sequencer_checker #(
        .ROWS(ROWS),
        .FRAME_CYCLES(FRAME_CYCLES),
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .WAKE_CYCLES(WAKE_CYCLES)
    ) monitor (.*);

    // stimulus helpers
    // park also rises in the wake-up wait, while phi2 is still held from the power-down
    task automatic wait_frames(input int count);
        repeat (count)
            do @(posedge park); while (monitor.held_down);
    endtask

    task automatic wait_rows(input int count);
        repeat (count) @(posedge phi1);
    endtask

    task automatic expect_power_down(input int cycles);
        int frames_before;
        frames_before = monitor.frames_done;
        repeat (cycles) begin
            @(negedge clk);
            if (!power_down || park || phi1 || !phi2 || phi3)
                monitor.fail("not powered down while run is low");
        end
        if (monitor.frames_done != frames_before)
            monitor.fail("frame finished while run is low");
    endtask

    initial begin
        int frames_before;

        // reset with run low, and the first wake-up takes fast mode
        repeat (5) @(posedge clk);
        rst_n = 1'b1;
        expect_power_down(20);
        run = 1'b1;
        wait_frames(FRAMES);

        // speed requests inside a frame wait for the boundary
        wait_rows(ROWS / 2 + 1);
        fast = 1'b0;
        wait_frames(FRAMES);
        wait_rows(ROWS / 2 + 1);
        fast = 1'b1;
        wait_frames(2);

        // run falls inside a frame, which still completes before the power-down
        wait_rows(ROWS / 2 + 1);
        frames_before = monitor.frames_done;
        run = 1'b0;
        wait (monitor.frames_done == frames_before + 1);
        @(posedge power_down);
        expect_power_down(2 * FRAME_CYCLES);
        run = 1'b1;
        wait_frames(2);

        // run falls between frames, and slow mode is requested while powered down
        wait (monitor.frames_done == frames_before + 3);
        run = 1'b0;
        @(posedge power_down);
        fast = 1'b0;
        expect_power_down(10);
        run = 1'b1;
        wait_frames(2);

        // run high again as soon as the column is powered down
        wait (monitor.frames_done == frames_before + 5);
        run = 1'b0;
        @(posedge power_down);
        run = 1'b1;
        wait_frames(2);

        // Run falls in the wake-up wait, and the frame that the wake-up began still completes. Run
        // stays high for a cycle past the fall of power_down even with no wait, because the checker
        // fails a frame start with run seen low in the last three cycles.
        wait (monitor.frames_done == frames_before + 7);
        run = 1'b0;
        @(posedge power_down);
        fast = 1'b1;
        run = 1'b1;
        @(negedge power_down);
        repeat (WAKE_CYCLES / 2 + 1) @(posedge clk);
        run = 1'b0;
        wait (monitor.frames_done == frames_before + 8);
        @(posedge power_down);
        run = 1'b1;
        wait_frames(2);

        // asynchronous reset inside a row
        wait_rows(ROWS / 2 + 1);
        repeat (7) @(posedge clk);
        #20 rst_n = 1'b0;
        #1;
        if (sel !== '0 || rst_row !== '0 || phi1 !== 1'b0 || phi2 !== 1'b1 || phi3 !== 1'b0 ||
            valid !== 1'b0 || fast_q !== 1'b0 || power_down !== 1'b1)
            monitor.fail("asynchronous reset did not power the column down");
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        wait_frames(FRAMES);
        frames_before = monitor.frames_done;
        wait (monitor.frames_done == frames_before + 1);
        repeat (2) @(posedge clk);

        if (monitor.frames_done < 3 * FRAMES + 10)
            monitor.fail($sformatf("only %0d frames completed", monitor.frames_done));
        if (monitor.power_downs != 5 || monitor.wakes != 7)
            monitor.fail($sformatf("%0d power-downs and %0d wake-ups, expected 5 and 7", monitor.power_downs,
                                   monitor.wakes));
        $display("frames = %0d", monitor.frames_done);
        $display("power_downs = %0d", monitor.power_downs);
        $display("failures = %0d", monitor.failures);
        if (monitor.failures != 0)
            $fatal(1, "sequencer test failed");
        $finish;
    end

    initial begin
        #(64'd100 * (FRAME_CYCLES + WAKE_CYCLES + 25000) * (3 * FRAMES + 20));
        monitor.fail("test timed out");
        $display("failures = %0d", monitor.failures);
        $fatal(1, "sequencer test timed out");
    end

endmodule
