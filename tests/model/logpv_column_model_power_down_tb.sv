`timescale 1ns / 1ps

// a fast read, a power-down with phi2 held high, a wake-up wait and the same reads again
module logpv_column_model_power_down_tb;

    localparam realtime CLOCK = 100.0;
    localparam int WAKE_CYCLES = 1000;

    logic [63:0] sel = '0;
    logic [63:0] rst_row = '0;
    logic        park = 0;
    logic        phi1 = 0;
    logic        phi2 = 0;
    logic        phi3 = 1;
    logic        fast_q = 1;
    logic        power_down = 0;
    real         iph [64];
    real         vdd = 1.8;
    real         temp_c = 27.0;
    real         out;

    logpv_column_model dut (.*);

    task automatic read_row(input int row, output real value);
        phi3 = 0;
        #(CLOCK);
        sel[row] = 1;
        phi1 = 1;
        #(20 * CLOCK) phi1 = 0;
        #(CLOCK);
        rst_row[row] = 1;
        phi2 = 1;
        #(16 * CLOCK) phi2 = 0;
        #(CLOCK);
        phi3 = 1;
        sel[row] = 0;
        rst_row[row] = 0;
        #(11 * CLOCK);
        value = out;
        #(CLOCK);
    endtask

    task automatic park_column();
        phi3 = 0;
        #(CLOCK);
        park = 1;
        phi2 = 1;
        #(16 * CLOCK) phi2 = 0;
        park = 0;
        #(CLOCK);
    endtask

    task automatic show(input string name, input real value, input real current);
        $display("%s_mv = %.4f", name, (value - dut.law(current, temp_c, fast_q)) * 1e3);
    endtask

    // largest out while power_down is high, every 10 ns and clear of the stimulus edges
    real down_largest = 0.0;

    initial begin
        #5;
        forever begin
            if (power_down && (out > down_largest || -out > down_largest))
                down_largest = out < 0.0 ? -out : out;
            #10;
        end
    end

    initial begin
        real before_10n, before_10p, after_10n, after_10p;
        foreach (iph[row]) iph[row] = 1e-11;
        iph[0] = 1e-8;
        #(10 * CLOCK);

        park_column();
        read_row(0, before_10n);
        read_row(1, before_10p);
        show("before_10n", before_10n, 1e-8);
        show("before_10p", before_10p, 1e-11);

        // phi3 falls, and a cycle later phi2 rises with power_down
        phi3 = 0;
        #(CLOCK);
        $display("held_out = %.6f", out);
        phi2 = 1;
        power_down = 1;
        #(50 * CLOCK);
        $display("down_out = %.6f", out);

        // out leaves vss as power_down falls, and phi2 and park stay high through the wait
        power_down = 0;
        park = 1;
        #(2 * CLOCK + 0.001);
        $display("wake_200ns_out = %.6f", out);
        #((WAKE_CYCLES - 2) * CLOCK - 0.001);
        $display("wake_end_out = %.6f", out);
        phi2 = 0;
        park = 0;
        #(CLOCK);

        // row 1 was reset 0.1 ms ago and has not recovered at 10 pA, so row 2 stands in for it
        park_column();
        read_row(0, after_10n);
        read_row(2, after_10p);
        show("after_10n", after_10n, 1e-8);
        show("after_10p", after_10p, 1e-11);
        $display("down_largest_mv = %.6f", down_largest * 1e3);
        $finish;
    end

endmodule
