`timescale 1ns / 1ps

module logpv_column_model #(
    parameter int    ROWS   = 64,
    parameter string PARAMS = "model/params/tt.txt"
) (
    input  logic [63:0] sel,
    input  logic [63:0] rst_row,
    input  logic        park,
    input  logic        phi1,
    input  logic        phi2,
    input  logic        phi3,
    input  logic        fast_q,
    input  logic        power_down,
    input  real         iph [64],
    input  real         vdd,
    input  real         temp_c,
    output real         out
);

    localparam real BOLTZMANN_EV = 8.617333262e-5;
    localparam real KELVIN = 273.15;
    localparam realtime SETTLE_STEP = 10.0;
    localparam real SETTLED = 1e-7;

    // parameters, one set a mode where the mode matters (index 1 fast, 0 slow)
    localparam string COMMON_NAMES = "vcm supply diode_n diode_is0 diode_t0 diode_xti diode_eg pd_cap reset_ohm";
    localparam string MODE_NAMES =
        "follower_offset follower_gain follower_curve readout_offset readout_gain readout_curve kick phi1_length settle_tau slew_rate";

    real vcm, supply, diode_n, diode_is0, diode_t0, diode_xti, diode_eg, pd_cap, reset_ohm;
    real follower_offset [2], follower_gain [2], follower_curve [2];
    real readout_offset [2], readout_gain [2], readout_curve [2];
    real kick [2], phi1_length [2], settle_tau [2], slew_rate [2];
    bit  loaded = 0;

    function automatic bit set_common(input string name, input real value);
        set_common = 1;
        if (name == "vcm") vcm = value;
        else if (name == "supply") supply = value;
        else if (name == "diode_n") diode_n = value;
        else if (name == "diode_is0") diode_is0 = value;
        else if (name == "diode_t0") diode_t0 = value;
        else if (name == "diode_xti") diode_xti = value;
        else if (name == "diode_eg") diode_eg = value;
        else if (name == "pd_cap") pd_cap = value;
        else if (name == "reset_ohm") reset_ohm = value;
        else set_common = 0;
    endfunction

    function automatic bit set_mode(input string name, input real value);
        string prefix;
        set_mode = 0;
        for (int mode = 0; mode < 2; mode++) begin
            prefix = mode ? "fast_" : "slow_";
            set_mode = 1;
            if (name == {prefix, "follower_offset"}) follower_offset[mode] = value;
            else if (name == {prefix, "follower_gain"}) follower_gain[mode] = value;
            else if (name == {prefix, "follower_curve"}) follower_curve[mode] = value;
            else if (name == {prefix, "readout_offset"}) readout_offset[mode] = value;
            else if (name == {prefix, "readout_gain"}) readout_gain[mode] = value;
            else if (name == {prefix, "readout_curve"}) readout_curve[mode] = value;
            else if (name == {prefix, "kick"}) kick[mode] = value;
            else if (name == {prefix, "phi1_length"}) phi1_length[mode] = value;
            else if (name == {prefix, "settle_tau"}) settle_tau[mode] = value;
            else if (name == {prefix, "slew_rate"}) slew_rate[mode] = value;
            else set_mode = 0;
            if (set_mode) return 1;
        end
    endfunction

    // parameter file: name and value a line, # comments
    task automatic load(input string path);
        int    handle, fields, number, start;
        string line, name, extra, seen, missing, list;
        real   value;

        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "logpv_column_model: cannot open the parameter file %s", path);
        number = 0;
        seen = " ";
        while ($fgets(line, handle)) begin
            number++;
            for (int index = 0; index < line.len(); index++)
                if (line[index] == "#") begin
                    line = line.substr(0, index - 1);
                    break;
                end
            name = "";
            extra = "";
            fields = $sscanf(line, "%s %f %s", name, value, extra);
            if (name == "")
                continue;
            if (fields != 2)
                $fatal(1, "logpv_column_model: %s line %0d is not a name and a number: %s", path, number, line);
            if (!set_common(name, value) && !set_mode(name, value))
                $fatal(1, "logpv_column_model: %s line %0d names no parameter of the model: %s", path, number, name);
            if (seen.len() > 0 && is_listed(seen, name))
                $fatal(1, "logpv_column_model: %s gives %s twice", path, name);
            seen = {seen, name, " "};
        end
        $fclose(handle);
        missing = "";
        for (int mode = 0; mode < 3; mode++) begin
            list = mode == 2 ? COMMON_NAMES : MODE_NAMES;
            start = 0;
            for (int index = 0; index <= list.len(); index++)
                if (index == list.len() || list[index] == " ") begin
                    name = {mode == 2 ? "" : mode ? "fast_" : "slow_", list.substr(start, index - 1)};
                    if (!is_listed(seen, name))
                        missing = {missing, " ", name};
                    start = index + 1;
                end
        end
        if (missing != "")
            $fatal(1, "logpv_column_model: %s lacks%s", path, missing);
    endtask

    function automatic bit is_listed(input string list, input string name);
        string word;
        word = {" ", name, " "};
        for (int index = 0; index + word.len() <= list.len(); index++)
            if (list.substr(index, index + word.len() - 1) == word)
                return 1;
        return 0;
    endfunction

    // diode and pixel
    function automatic real thermal_voltage(input real temp);
        return BOLTZMANN_EV * (temp + KELVIN);
    endfunction

    function automatic real saturation_current(input real temp);
        real kelvin, kelvin0;
        kelvin = temp + KELVIN;
        kelvin0 = diode_t0 + KELVIN;
        return diode_is0 * (kelvin / kelvin0) ** diode_xti * $exp(diode_eg / BOLTZMANN_EV * (1.0 / kelvin0 - 1.0 / kelvin));
    endfunction

    function automatic real open_circuit(input real current, input real temp);
        return diode_n * thermal_voltage(temp) * $ln(1.0 + positive(current) / saturation_current(temp));
    endfunction

    // pd of a floating diode after a time, from a start level, with C_pd dV/dt = I - I_s (exp(V / n V_T) - 1)
    function automatic real pd_after(input real start, input real current, input real temp, input real seconds);
        real slope, total, floor;
        slope = diode_n * thermal_voltage(temp);
        total = positive(current) + saturation_current(temp);
        floor = saturation_current(temp) / total;
        return -slope * $ln(floor + ($exp(-start / slope) - floor) * $exp(-total * seconds / (slope * pd_cap)));
    endfunction

    function automatic real positive(input real value);
        return value > 0.0 ? value : 0.0;
    endfunction

    function automatic real follower(input real pd, input int mode);
        return follower_offset[mode] + follower_gain[mode] * pd + follower_curve[mode] * pd * pd;
    endfunction

    function automatic real readout(input real signal, input int mode);
        return vcm + readout_offset[mode] - readout_gain[mode] * signal - readout_curve[mode] * signal * signal;
    endfunction

    // a lift of pd above its open-circuit level after some time, drained by the diode; for a lift small
    // against n V_T this is V_kick exp(-t (I + I_s) / (n V_T C_pd))
    function automatic real kick_left(input real lift, input real current, input real temp, input real seconds);
        real slope, rate;
        slope = diode_n * thermal_voltage(temp);
        rate = (positive(current) + saturation_current(temp)) / (slope * pd_cap);
        return -slope * $ln(1.0 + ($exp(-lift / slope) - 1.0) * $exp(-rate * seconds));
    endfunction

    // settled read of a row after a whole frame, at the nominal phase lengths of the mode
    function real law(input real current, input real temp, input logic fast);
        real signal_pd, dark_pd;
        int  mode;
        mode = fast ? 1 : 0;
        signal_pd = open_circuit(current, temp) + kick_left(kick[mode], current, temp, phi1_length[mode]);
        dark_pd = positive(current) * reset_ohm;
        return readout(follower(signal_pd, mode) - follower(dark_pd, mode), mode);
    endfunction

    // each row's pd: a level at a time, with the current and temperature it has evolved under since
    real     anchor_level [64];
    realtime anchor_time [64];
    real     anchor_current [64];
    real     anchor_temp;
    bit      steady [64];
    bit      kicked [64];

    function automatic real pd_level(input int row);
        if (rst_row[row])
            return positive(iph[row]) * reset_ohm;
        if (steady[row])
            return open_circuit(anchor_current[row], anchor_temp);
        return pd_after(anchor_level[row], anchor_current[row], anchor_temp, ($realtime - anchor_time[row]) * 1e-9);
    endfunction

    task automatic anchor(input int row, input real level);
        anchor_level[row] = level;
        anchor_time[row] = $realtime;
        anchor_current[row] = iph[row];
        steady[row] = 0;
    endtask

    // column: the most conducting selected follower pulls col, and col holds while the load is off
    real col, sampled, top, reference, target;
    bit  last_phi1, last_phi2, last_phi3, last_power_down;

    function automatic real column_level(input int mode);
        real level;
        bit  driven;
        driven = 0;
        if (park) begin
            level = follower(0.0, mode);
            driven = 1;
        end
        for (int row = 0; row < ROWS; row++)
            if (sel[row] && (!driven || follower(pd_level(row), mode) < level)) begin
                level = follower(pd_level(row), mode);
                driven = 1;
            end
        return driven ? level : col;
    endfunction

    // evaluation: slew, then first order, from the level out had when the target last moved
    real     from_level, goal;
    realtime from_time;
    event    moved;

    function automatic real trajectory(input realtime now);
        real distance, knee, elapsed, slewing, tau, rate;
        int  mode;
        mode = fast_q ? 1 : 0;
        tau = settle_tau[mode];
        rate = slew_rate[mode];
        distance = goal - from_level;
        elapsed = (now - from_time) * 1e-9;
        knee = rate * tau;
        if (distance < 0.0)
            knee = -knee;
        slewing = (distance - knee) / (distance < 0.0 ? -rate : rate);
        if (slewing <= 0.0)
            return goal - distance * $exp(-elapsed / tau);
        if (elapsed < slewing)
            return from_level + (distance < 0.0 ? -rate : rate) * elapsed;
        return goal - knee * $exp(-(elapsed - slewing) / tau);
    endfunction

    function automatic real clamp(input real level);
        if (level > vdd)
            return vdd;
        return level < 0.0 ? 0.0 : level;
    endfunction

    task automatic update();
        int mode;
        bit load_on;
        real shared, signal;
        if (!loaded)
            return;
        mode = fast_q ? 1 : 0;

        // a follower turns on with its row and the load, and lifts its floating pd
        load_on = phi1 || phi2;
        for (int row = 0; row < ROWS; row++) begin
            if (!sel[row])
                kicked[row] = 0;
            else if (load_on && !kicked[row]) begin
                kicked[row] = 1;
                if (!rst_row[row])
                    anchor(row, pd_level(row) + kick[mode]);
            end
        end
        if (load_on || last_phi1 || last_phi2)
            col = column_level(mode);

        // S1, S2 with the auto-zero, and the crowbar S3
        if (phi1 || last_phi1)
            sampled = col;
        if (phi2 || last_phi2) begin
            top = col;
            reference = col;
        end
        if (phi3 && (phi1 || last_phi1 || phi2 || last_phi2)) begin
            sampled = col;
            top = col;
        end else if (phi3 && !last_phi3) begin
            shared = 0.5 * (sampled + top);
            sampled = shared;
            top = shared;
        end

        signal = 2.0 * (top - reference);
        target = (phi2 || last_phi2) ? vcm + readout_offset[mode] : readout(signal, mode);

        // out follows x through the auto-zero, evaluates from there, and holds between. In power-down
        // the pull-down holds out on vss, and out starts from there as power_down falls.
        if (power_down) begin
            out = 0.0;
            from_level = out;
            from_time = $realtime;
            goal = target;
        end else if (phi2 || last_phi2 || phi3 || last_phi3) begin
            if ((last_phi2 || last_phi3) && !last_power_down)
                out = clamp(trajectory($realtime));
            from_level = out;
            from_time = $realtime;
            goal = target;
            ->moved;
        end
        last_phi1 = phi1;
        last_phi2 = phi2;
        last_phi3 = phi3;
        last_power_down = power_down;
    endtask

    always begin
        @(moved);
        while ((phi2 || phi3) && !power_down && (out - goal > SETTLED || goal - out > SETTLED)) begin
            #(SETTLE_STEP);
            if ((phi2 || phi3) && !power_down)
                out = clamp(trajectory($realtime));
        end
    end

    always @(sel or rst_row or park or phi1 or phi2 or phi3 or fast_q or power_down)
        update();

    // a reset holds pd at the drop of the photocurrent through the switch, and pd rises from there
    genvar row_index;
    generate
        for (row_index = 0; row_index < 64; row_index++) begin : rows
            always @(negedge rst_row[row_index])
                if (loaded && row_index < ROWS)
                    anchor(row_index, positive(iph[row_index]) * reset_ohm);

            always @(iph[row_index])
                if (loaded && row_index < ROWS && !rst_row[row_index]) begin
                    // at the operating point pd starts at the new level, later it moves there
                    if ($realtime > 0 || !steady[row_index])
                        anchor(row_index, pd_level(row_index));
                    else
                        anchor_current[row_index] = iph[row_index];
                end
        end
    endgenerate

    always @(temp_c)
        if (loaded) begin
            for (int row = 0; row < ROWS; row++)
                if (!steady[row])
                    anchor(row, pd_level(row));
            anchor_temp = temp_c;
        end

    // a supply far from the one the parameters were fitted at is not described by them
    bit supply_warned = 0;
    always @(vdd)
        if (loaded && !supply_warned && (vdd < 0.9 * supply || vdd > 1.1 * supply)) begin
            supply_warned = 1;
            $warning("logpv_column_model: vdd %.3f V is more than 10%% from the %.3f V of the parameters", vdd, supply);
        end

    initial begin
        string path;
        path = PARAMS;
        void'($value$plusargs("logpv_params=%s", path));
        load(path);
        if (vdd != 0.0 && (vdd < 0.9 * supply || vdd > 1.1 * supply)) begin
            supply_warned = 1;
            $warning("logpv_column_model: vdd %.3f V is more than 10%% from the %.3f V of the parameters", vdd, supply);
        end
        if (ROWS < 1 || ROWS > 64)
            $fatal(1, "logpv_column_model: ROWS is %0d, not 1 to 64", ROWS);
        anchor_temp = temp_c;
        for (int row = 0; row < 64; row++) begin
            anchor_current[row] = iph[row];
            steady[row] = 1;
            kicked[row] = 0;
        end
        col = follower(0.0, fast_q ? 1 : 0);
        sampled = col;
        top = col;
        reference = col;
        target = vcm + readout_offset[fast_q ? 1 : 0];
        out = power_down === 1'b1 ? 0.0 : target;
        goal = target;
        from_level = out;
        from_time = 0;
        last_phi1 = phi1;
        last_phi2 = phi2;
        last_phi3 = phi3;
        last_power_down = power_down;
        loaded = 1;
    end

endmodule
