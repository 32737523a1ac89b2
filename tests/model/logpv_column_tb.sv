`timescale 1ns / 1ps

// rows read as benches/transfer.sp reads them, on the frame after their reset
module logpv_column_tb;

    localparam realtime CLOCK = 100.0;
    localparam realtime START = 5000.0;
    localparam realtime FRAME_MIN = 5.0e6;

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

    int      rows;
    int      fast;
    realtime row_time, frame_time;
    int      cycles_phi1, cycles_gap1, cycles_phi2, cycles_gap2, cycles_phi3;

    task automatic read_currents(input string path);
        int    handle, number;
        string line;
        real   current;
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "logpv_column_tb: cannot open the current list %s", path);
        rows = 0;
        number = 0;
        while ($fgets(line, handle)) begin
            number++;
            if ($sscanf(line, "%f", current) != 1)
                $fatal(1, "logpv_column_tb: %s line %0d is not a current: %s", path, number, line);
            if (rows == 64)
                $fatal(1, "logpv_column_tb: %s lists more than 64 currents", path);
            iph[rows] = current;
            rows++;
        end
        $fclose(handle);
        if (rows == 0)
            $fatal(1, "logpv_column_tb: %s lists no current", path);
    endtask

    // one slot: slot 0 parks col, slot k reads row k - 1
    task automatic slot(input int index);
        fork
            begin
                if (index == 0) park = 1; else sel[index - 1] = 1;
                phi1 = 1;
                #(cycles_phi1 * CLOCK) phi1 = 0;
                #(cycles_gap1 * CLOCK);
                if (index > 0) rst_row[index - 1] = 1;
                phi2 = 1;
                #(cycles_phi2 * CLOCK) phi2 = 0;
                #(cycles_gap2 * CLOCK);
                if (index == 0) park = 0; else begin sel[index - 1] = 0; rst_row[index - 1] = 0; end
                phi3 = 1;
                #(cycles_phi3 * CLOCK) phi3 = 0;
            end
        join
    endtask

    real reads [64];

    initial begin
        string path;
        real   worst, law;

        foreach (iph[row]) iph[row] = 0.0;
        if (!$value$plusargs("currents=%s", path))
            $fatal(1, "logpv_column_tb: +currents=FILE is missing");
        read_currents(path);
        if (!$value$plusargs("fast=%d", fast))
            $fatal(1, "logpv_column_tb: +fast=0 or +fast=1 is missing");
        void'($value$plusargs("temp=%f", temp_c));
        void'($value$plusargs("vdd=%f", vdd));
        fast_q = fast != 0;

        cycles_phi1 = fast_q ? 20 : 150;
        cycles_gap1 = fast_q ? 1 : 5;
        cycles_phi2 = fast_q ? 16 : 100;
        cycles_gap2 = fast_q ? 1 : 5;
        cycles_phi3 = fast_q ? 11 : 115;
        row_time = (cycles_phi1 + cycles_gap1 + cycles_phi2 + cycles_gap2 + cycles_phi3 + cycles_gap1) * CLOCK;
        frame_time = $ceil(FRAME_MIN / row_time) * row_time;
        if ((rows + 1) * row_time > frame_time)
            $fatal(1, "logpv_column_tb: %0d rows do not fit in a frame", rows);

        // two frames, phi3 low from a cycle before the first slot until half a cycle after the last
        for (int frame = 0; frame < 2; frame++) begin
            #(START + frame * frame_time - CLOCK - $realtime) phi3 = 0;
            #(CLOCK);
            for (int index = 0; index <= rows; index++) begin
                fork
                    slot(index);
                    if (frame == 1 && index > 0)
                        #(row_time - CLOCK / 2) reads[index - 1] = out;
                    if (index == rows)
                        #(row_time - CLOCK / 2) phi3 = 1;
                join_none
                #(row_time);
            end
        end
        #(CLOCK);

        worst = 0.0;
        for (int row = 0; row < rows; row++) begin
            law = dut.law(iph[row], temp_c, fast_q);
            if (reads[row] - law > worst) worst = reads[row] - law;
            if (law - reads[row] > worst) worst = law - reads[row];
            $display("read_%0d_current = %.6e", row + 1, iph[row]);
            $display("read_%0d_out = %.9f", row + 1, reads[row]);
        end
        $display("law_gap_mv = %.4f", worst * 1e3);
        $finish;
    end

endmodule
