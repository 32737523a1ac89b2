`timescale 1ns / 1ns

module logpv_sequencer_checker #(
    parameter int ROWS = 4,
    parameter int FRAME_CYCLES = 2500,
    parameter int SETTLE_CYCLES = 200,
    parameter int WAKE_CYCLES = 1000
) (
    input logic        clk,
    input logic        rst_n,
    input logic        run,
    input logic        fast,
    input logic [63:0] sel,
    input logic [63:0] rst_row,
    input logic        park,
    input logic        phi1,
    input logic        phi2,
    input logic        phi3,
    input logic        fast_q,
    input logic [5:0]  row,
    input logic        valid,
    input logic        power_down
);

    int failures = 0;
    int cycle = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 30)
            $display("FAIL cycle %0d: %s", cycle, message);
    endtask

    // expected step lengths
    function automatic int signal_length();
        return fast_q ? 20 : 150;
    endfunction

    function automatic int gap_length();
        return fast_q ? 1 : 5;
    endfunction

    function automatic int dark_length();
        return fast_q ? 16 : 100;
    endfunction

    function automatic int evaluate_length();
        return fast_q ? 11 : 115;
    endfunction

    function automatic int valid_delay();
        return fast_q ? 11 : 115;
    endfunction

    // checker state
    logic        prev_phi1, prev_phi2, prev_phi3, prev_park, prev_valid, prev_fast_q, prev_power_down;
    logic [63:0] prev_sel, prev_rst_row;
    logic [5:0]  prev_row;
    int          last_phase_cycle;
    int          last_phase;
    int          phi1_rise, phi2_rise, phi3_rise;
    int          valid_due;
    int          expected_row;
    int          evaluated_row;
    bit          in_frame;
    bit          started;
    int          frame_start;
    int          frame_end;
    int          boundary;
    bit          speed_changed;
    int          speed_change_cycle;
    int          run_low_cycle;
    int          run_high_cycle;
    bit          held_down;
    bit          waking;
    int          wake_start;
    int          frames_done = 0;
    int          power_downs = 0;
    int          wakes = 0;
    int          rows_read;

    // the state that reset leaves: powered down with phi2 high
    task automatic clear_checker();
        prev_phi1 = 1'b0;
        prev_phi2 = 1'b1;
        prev_phi3 = 1'b0;
        prev_park = 1'b0;
        prev_valid = 1'b0;
        prev_fast_q = 1'b0;
        prev_power_down = 1'b1;
        prev_sel = '0;
        prev_rst_row = '0;
        prev_row = '0;
        last_phase_cycle = cycle;
        last_phase = 2;
        valid_due = -1;
        expected_row = 0;
        evaluated_row = -1;
        in_frame = 1'b0;
        started = 1'b0;
        speed_changed = 1'b0;
        held_down = 1'b1;
        waking = 1'b0;
        frame_end = cycle;
        // the reset synchroniser holds the sequencer two cycles past the release
        run_low_cycle = cycle + 2;
        run_high_cycle = cycle;
    endtask

    initial clear_checker();

    function automatic logic [63:0] row_line(input int index);
        return 64'd1 << index;
    endfunction

    // sampled between clock edges
    always @(negedge clk) begin
        int phases_high;
        int phase_now;
        cycle++;

        if (!rst_n) begin
            if (sel !== '0 || rst_row !== '0 || park !== 1'b0 || phi1 !== 1'b0 || phi2 !== 1'b1 ||
                phi3 !== 1'b0 || fast_q !== 1'b0 || valid !== 1'b0 || power_down !== 1'b1)
                fail("outputs not at their reset values during reset");
            clear_checker();
        end else begin
            if (!run)
                run_low_cycle = cycle;
            else
                run_high_cycle = cycle;

            // power-down: phi2 alone, entered from idle a gap after phi3 and left only with run high
            if (power_down && (!phi2 || phi1 || phi3 || park || sel != '0 || rst_row != '0 || valid))
                fail($sformatf("power-down with phi1 %b phi2 %b phi3 %b park %b valid %b sel %h rst_row %h",
                               phi1, phi2, phi3, park, valid, sel, rst_row));
            if (power_down && in_frame)
                fail("power-down inside a frame");
            if (power_down && !prev_power_down) begin
                power_downs++;
                held_down = 1'b1;
                if (!(phi2 && !prev_phi2))
                    fail("power_down rose without phi2");
                if (cycle - run_low_cycle > 3 + gap_length())
                    fail("power_down rose while run was high");
            end
            if (power_down && prev_power_down && cycle - run_low_cycle > 3)
                fail("power-down with run high");
            if (!power_down && prev_power_down) begin
                wakes++;
                waking = 1'b1;
                wake_start = cycle;
                speed_changed = 1'b0;
                check_frame_start(cycle);
            end
            if (!power_down && !in_frame && !waking && !speed_changed && phi3 && cycle > frame_end &&
                cycle - run_high_cycle > 3)
                fail("idle with run low and not powered down");
            if (waking && (phi1 || phi3 || sel != '0 || rst_row != '0 || valid))
                fail("activity in the wake-up wait");
            if (waking && held_down && phi2 && !park)
                fail("column line not parked in the wake-up wait");

            // phase exclusion and separation
            phases_high = phi1 + phi2 + phi3;
            if (phases_high > 1)
                fail($sformatf("phases high together (phi1 %b phi2 %b phi3 %b)", phi1, phi2, phi3));
            phase_now = phi1 ? 1 : phi2 ? 2 : phi3 ? 3 : 0;
            if (phase_now != 0 && last_phase_cycle == cycle - 1 && last_phase != phase_now)
                fail($sformatf("phi%0d follows phi%0d without a gap", phase_now, last_phase));

            // row lines
            if ($countones(sel) > 1)
                fail($sformatf("sel not one-hot: %h", sel));
            if ($countones(rst_row) > 1)
                fail($sformatf("rst_row not one-hot: %h", rst_row));
            if ((rst_row & ~sel) != '0)
                fail("rst_row high on an unselected row");
            if (park && sel != '0)
                fail("park together with a row select");
            if (ROWS < 64 && (sel >> ROWS) != '0)
                fail("select of a row beyond ROWS");
            if (park && !prev_park && !(phi2 && !prev_phi2) && !(!power_down && prev_power_down))
                fail("park rose without phi2 or the fall of power_down");
            if (!park && prev_park && !(!phi2 && prev_phi2))
                fail("park fell without phi2");
            if (sel != prev_sel && !(phi1 && !prev_phi1) && !(phi3 && !prev_phi3))
                fail("sel changed outside a phi1 or phi3 rise");
            if (rst_row != prev_rst_row && !(phi2 && !prev_phi2) && !(phi3 && !prev_phi3))
                fail("rst_row changed outside a phi2 or phi3 rise");

            // signal read
            if (phi1 && !prev_phi1) begin
                phi1_rise = cycle;
                if (!in_frame || expected_row >= ROWS)
                    fail("phi1 outside a frame");
                else if (sel != row_line(expected_row) || prev_sel != '0)
                    fail($sformatf("sel %h at phi1, expected row %0d", sel, expected_row));
                if (cycle - last_phase_cycle - 1 != gap_length())
                    fail($sformatf("gap before phi1 is %0d", cycle - last_phase_cycle - 1));
            end
            if (!phi1 && prev_phi1) begin
                if (cycle - phi1_rise != signal_length())
                    fail($sformatf("phi1 lasted %0d", cycle - phi1_rise));
                if (expected_row < ROWS && sel != row_line(expected_row))
                    fail("sel fell with phi1");
            end

            // dark read and park
            if (phi2 && !prev_phi2) begin
                phi2_rise = cycle;
                if (valid)
                    fail("valid still high at phi2");
                if (cycle - last_phase_cycle - 1 != gap_length())
                    fail($sformatf("gap before phi2 is %0d", cycle - last_phase_cycle - 1));
                if (!in_frame && power_down) begin
                    if (park)
                        fail("park in power-down");
                end else if (!in_frame) begin
                    if (!park)
                        fail("phi2 between frames without park");
                    if (sel != '0 || rst_row != '0)
                        fail("row lines high during park");
                    if (waking) begin
                        if (cycle - wake_start != WAKE_CYCLES + gap_length())
                            fail($sformatf("park %0d cycles after power_down fell, expected %0d",
                                           cycle - wake_start, WAKE_CYCLES + gap_length()));
                        waking = 1'b0;
                    end else begin
                        check_frame_start(speed_changed ? boundary - SETTLE_CYCLES : boundary);
                        if (speed_changed && boundary - speed_change_cycle != SETTLE_CYCLES)
                            fail($sformatf("bias settled for %0d cycles", boundary - speed_change_cycle));
                        speed_changed = 1'b0;
                    end
                    in_frame = 1'b1;
                    expected_row = 0;
                    rows_read = 0;
                end else begin
                    if (park)
                        fail("park inside a frame");
                    if (rst_row != row_line(expected_row) || sel != row_line(expected_row))
                        fail($sformatf("rst_row %h at phi2, expected row %0d", rst_row, expected_row));
                end
            end
            if (!phi2 && prev_phi2) begin
                if (held_down && (!waking || cycle - wake_start != WAKE_CYCLES))
                    fail($sformatf("phi2 fell %0d cycles after power_down, expected %0d", cycle - wake_start,
                                   WAKE_CYCLES));
                else if (!held_down && cycle - phi2_rise != dark_length())
                    fail($sformatf("phi2 lasted %0d", cycle - phi2_rise));
                held_down = 1'b0;
                if (park)
                    fail("park outlasts phi2");
            end

            // speed pin, taken at a frame boundary or as power_down falls
            if (fast_q != prev_fast_q) begin
                if (prev_power_down && !power_down) begin
                    if (in_frame)
                        fail("fast_q changed inside a frame");
                end else begin
                    if (in_frame || !prev_phi3 || !phi3 && SETTLE_CYCLES != 0)
                        fail("fast_q changed inside a frame");
                    speed_changed = 1'b1;
                    speed_change_cycle = cycle;
                end
                if (fast_q != fast)
                    fail("fast_q differs from the requested speed");
            end

            // evaluation
            if (phi3 && !prev_phi3) begin
                phi3_rise = cycle;
                if (cycle - last_phase_cycle - 1 != gap_length())
                    fail($sformatf("gap before phi3 is %0d", cycle - last_phase_cycle - 1));
                if (!in_frame)
                    fail("phi3 rise outside a frame");
                else if (sel != '0 || rst_row != '0 || prev_sel != row_line(expected_row) ||
                         prev_rst_row != row_line(expected_row))
                    fail("sel and rst_row do not fall at phi3");
                evaluated_row = expected_row;
                expected_row++;
                rows_read++;
                valid_due = cycle + valid_delay();
                if (expected_row == ROWS) begin
                    in_frame = 1'b0;
                    frame_end = cycle + evaluate_length();
                    frames_done++;
                end
            end
            // a fall between frames leads to the park or to power-down
            if (!phi3 && prev_phi3) begin
                if (in_frame) begin
                    if (cycle - phi3_rise != evaluate_length())
                        fail($sformatf("phi3 lasted %0d", cycle - phi3_rise));
                end else begin
                    boundary = cycle;
                end
            end

            // valid window
            if (valid && !prev_valid) begin
                if (cycle != valid_due)
                    fail($sformatf("valid rose %0d cycles after phi3", cycle - phi3_rise));
                if (row != 6'(evaluated_row))
                    fail($sformatf("row %0d on valid, expected %0d", row, evaluated_row));
            end
            if (cycle == valid_due && !valid)
                fail("valid missing after evaluation");
            if (!valid && prev_valid && !(phi2 && !prev_phi2) && !(!phi3 && prev_phi3) && fast_q == prev_fast_q)
                fail("valid fell outside a phi2 rise, a phi3 fall or a speed change");
            if (valid && prev_valid && !phi3 && prev_phi3)
                fail("valid high across a fall of phi3");
            if (valid && fast_q != prev_fast_q)
                fail("valid high across a speed change");
            if (valid && prev_valid && row != prev_row)
                fail("row changed inside the valid window");

            if (phase_now != 0) begin
                last_phase_cycle = cycle;
                last_phase = phase_now;
            end
            prev_phi1 = phi1;
            prev_phi2 = phi2;
            prev_phi3 = phi3;
            prev_park = park;
            prev_valid = valid;
            prev_fast_q = fast_q;
            prev_power_down = power_down;
            prev_sel = sel;
            prev_rst_row = rst_row;
            prev_row = row;
        end
    end

    // frame period, counted from boundary to boundary
    task automatic check_frame_start(input int start);
        int expected;
        if (cycle - run_low_cycle < 3)
            fail("frame started while run was low");
        if (fast_q != fast)
            fail("frame runs at a speed other than the one requested");
        if (started && rows_read != ROWS)
            fail($sformatf("previous frame read %0d rows", rows_read));
        if (started && run_low_cycle < frame_start) begin
            expected = frame_end + 1 - frame_start;
            if (expected < FRAME_CYCLES)
                expected = FRAME_CYCLES;
            if (start - frame_start != expected)
                fail($sformatf("frame period %0d, expected %0d", start - frame_start, expected));
        end
        started = 1'b1;
        frame_start = start;
    endtask

endmodule
