`timescale 1ns / 1ps

// phases of nominal length, cut short or overlapping, in fast mode; each read is printed against law()
module logpv_column_model_phases_tb;

    localparam realtime CLOCK = 100.0;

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

    // signal, gap, dark with reset, gap, evaluation; out is taken where valid would rise
    task automatic read_row(input int row, input int signal_cycles, input int evaluate_cycles, input bit overlap,
                            output real value);
        phi3 = 0;
        #(CLOCK);
        sel[row] = 1;
        phi1 = 1;
        #(signal_cycles * CLOCK) phi1 = 0;
        #(CLOCK);
        rst_row[row] = 1;
        phi2 = 1;
        if (overlap) begin
            #(15 * CLOCK) phi3 = 1;
            #(CLOCK) phi2 = 0;
        end else begin
            #(16 * CLOCK) phi2 = 0;
            #(CLOCK);
            phi3 = 1;
        end
        sel[row] = 0;
        rst_row[row] = 0;
        #(evaluate_cycles * CLOCK);
        value = out;
        if (evaluate_cycles < 11) phi3 = 0;
        #(CLOCK);
        phi3 = 1;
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

    initial begin
        real value;
        foreach (iph[row]) iph[row] = 1e-11;
        iph[0] = 1e-8;
        iph[2] = 1e-9;
        iph[4] = 1e-9;
        #(10 * CLOCK);

        park_column();
        read_row(0, 20, 11, 0, value);
        show("nominal_10n", value, 1e-8);
        read_row(1, 20, 11, 0, value);
        show("nominal_10p", value, 1e-11);

        // the 10 pA row again, 5 us after its reset
        read_row(1, 20, 11, 0, value);
        show("early_read", value, 1e-11);

        // evaluation cut to 2 cycles after a 10 pA read
        read_row(3, 20, 11, 0, value);
        read_row(2, 20, 2, 0, value);
        show("cut_phi3", value, 1e-9);

        // phi3 rises a cycle before phi2 falls
        read_row(5, 20, 11, 1, value);
        show("overlap", value, 1e-11);

        // signal read cut to 2 cycles at 1 nA, so more of the kick is left
        read_row(4, 2, 11, 0, value);
        show("short_phi1", value, 1e-9);
        $finish;
    end

endmodule
