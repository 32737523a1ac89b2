`timescale 1ns / 1ps

// the park and one fast read of a 10 nA row, on phase edges taken from a transistor waveform; out every 50 ns.
// A 10 pA row is read first, so that out starts the window where the previous frame left it.
module logpv_column_model_wave_tb;

    localparam real PRELUDE = 5000.0;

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

    real park_start, park_end, dark_start, dark_end, evaluate_start, evaluate_end, stop;

    function automatic real instant(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "no +%s", name);
        return value;
    endfunction

    initial begin
        park_start = instant("park_start");
        park_end = instant("park_end");
        dark_start = instant("dark_start");
        dark_end = instant("dark_end");
        evaluate_start = instant("evaluate_start");
        evaluate_end = instant("evaluate_end");
        stop = instant("stop");
        foreach (iph[row]) iph[row] = 1e-11;
        iph[0] = 1e-8;
    end

    initial begin
        #(100.0) phi3 = 0;
        #(100.0) begin sel[1] = 1; phi1 = 1; end
        #(1500.0) phi1 = 0;
        #(100.0) begin rst_row[1] = 1; phi2 = 1; end
        #(1000.0) phi2 = 0;
        #(100.0) begin sel[1] = 0; rst_row[1] = 0; phi3 = 1; end
    end

    // one cycle before the park, phi3 falls as it does at a frame boundary
    initial begin
        #(PRELUDE + instant("park_start") - 100.0) phi3 = 0;
        #(100.0) begin park = 1; phi2 = 1; end
        #(park_end - park_start) begin park = 0; phi2 = 0; end
        #(100.0) begin sel[0] = 1; phi1 = 1; end
        #(dark_start - park_end - 200.0) phi1 = 0;
        #(100.0) begin rst_row[0] = 1; phi2 = 1; end
        #(dark_end - dark_start) phi2 = 0;
        #(evaluate_start - dark_end) begin sel[0] = 0; rst_row[0] = 0; phi3 = 1; end
        #(evaluate_end - evaluate_start) phi3 = 0;
    end

    initial begin
        for (real time_ns = 0.0; time_ns <= stop; time_ns += 50.0) begin
            #(PRELUDE + time_ns - $realtime);
            #0.001 $display("out_at %.3f %.6f", time_ns, out);
        end
        $finish;
    end

endmodule
