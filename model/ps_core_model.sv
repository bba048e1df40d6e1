`timescale 1ns / 1fs

// Parameter file from +model_params=FILE, in V, ns, fF, uA, ohm and pJ.
module ps_core_model (
    input  logic        CLK,
    input  logic [3:0]  A,
    input  logic        WE,
    input  logic [15:0] D,
    output logic [15:0] Q,
    input  logic        PD,
    input  logic        HDR_OFF,
    input  logic        CLAMP
);

    localparam int WORDS = 16;
    localparam int BITS = 16;
    localparam int WL_POINTS = 8;
    localparam int BL_POINTS = 13;
    localparam int RISE_POINTS = 12;
    localparam int SCALARS = 13;

    // VDDP counts as working from this fraction of VDD
    localparam real WORKING_FRACTION = 0.95;

    // bitline integration step
    localparam real STEP = 0.002;

    // a split below this leaves the amplifier undecided
    localparam real UNDECIDED = 0.001;

    // block-run figures
    real vdd;
    real wl_level [0:WL_POINTS-1];
    real bl_level [0:BL_POINTS-1];
    real cell_current [0:WL_POINTS-1][0:BL_POINTS-1];
    real bitline_cap [0:BL_POINTS-1];
    real rise_fraction [0:RISE_POINTS-1];
    real rise_time [0:RISE_POINTS-1];
    real t_wl50, t_wl_off;
    real t_sae, t_precharge;
    real t_resolve_full, t_resolve_small, split_small, offset;
    real e_periphery;
    real r_header, c_rail, i_idle;

    // state
    logic [BITS-1:0] memory [0:WORDS-1];
    real bl [0:BITS-1];
    real blb [0:BITS-1];
    logic hold;
    int violations;

    // figures of the reads
    real split_min;
    real t_half, slope;
    real t_access;
    int reads;
    real energy;
    real power_start, power_stop;
    bit power_on;

    // parameter file
    initial begin : read_parameters
        string path, key;
        int fd, count, i, j, scalars, levels_wl, levels_bl, currents, caps, rises;
        real value;

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "ps_core_model: no +model_params=FILE");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "ps_core_model: cannot open %s", path);
        scalars = 0;
        levels_wl = 0;
        levels_bl = 0;
        currents = 0;
        caps = 0;
        rises = 0;
        while ($fscanf(fd, "%s", key) == 1) begin
            if (key == "wl_level") begin
                count = $fscanf(fd, "%d %f", i, value);
                if (count != 2 || i < 0 || i >= WL_POINTS) $fatal(1, "ps_core_model: bad wl_level in %s", path);
                wl_level[i] = value;
                levels_wl++;
            end else if (key == "bl_level") begin
                count = $fscanf(fd, "%d %f", i, value);
                if (count != 2 || i < 0 || i >= BL_POINTS) $fatal(1, "ps_core_model: bad bl_level in %s", path);
                bl_level[i] = value;
                levels_bl++;
            end else if (key == "bitline_cap") begin
                count = $fscanf(fd, "%d %f", i, value);
                if (count != 2 || i < 0 || i >= BL_POINTS) $fatal(1, "ps_core_model: bad bitline_cap in %s", path);
                bitline_cap[i] = value;
                caps++;
            end else if (key == "wl_rise") begin
                count = $fscanf(fd, "%d %f %f", i, rise_fraction[i], rise_time[i]);
                if (count != 3 || i < 0 || i >= RISE_POINTS) $fatal(1, "ps_core_model: bad wl_rise in %s", path);
                rises++;
            end else if (key == "cell_current") begin
                count = $fscanf(fd, "%d %d %f", i, j, value);
                if (count != 3 || i < 0 || i >= WL_POINTS || j < 0 || j >= BL_POINTS)
                    $fatal(1, "ps_core_model: bad cell_current in %s", path);
                cell_current[i][j] = value;
                currents++;
            end else begin
                count = $fscanf(fd, "%f", value);
                if (count != 1) $fatal(1, "ps_core_model: no value for %s in %s", key, path);
                if (key != "c_lumped" && key != "e_cycle" && key != "swing_path" && key != "t_sae_width") scalars++;
                if (key == "vdd") vdd = value;
                else if (key == "t_wl50") t_wl50 = value;
                else if (key == "t_wl_off") t_wl_off = value;
                else if (key == "t_sae") t_sae = value;
                else if (key == "t_precharge") t_precharge = value;
                else if (key == "t_resolve_full") t_resolve_full = value;
                else if (key == "t_resolve_small") t_resolve_small = value;
                else if (key == "split_small") split_small = value;
                else if (key == "offset") offset = value;
                else if (key == "e_periphery") e_periphery = value;
                else if (key == "r_header") r_header = value;
                else if (key == "c_rail") c_rail = value;
                else if (key == "i_idle") i_idle = value;
                // figures the file records for the reader only
                else if (key != "c_lumped" && key != "e_cycle" && key != "swing_path" && key != "t_sae_width")
                    $fatal(1, "ps_core_model: unknown key %s in %s", key, path);
            end
        end
        $fclose(fd);
        if (scalars != SCALARS || levels_wl != WL_POINTS || levels_bl != BL_POINTS
                || currents != WL_POINTS * BL_POINTS || caps != BL_POINTS || rises != RISE_POINTS)
            $fatal(1, "ps_core_model: %s is incomplete (%0d scalars, %0d wordline levels, %0d bitline levels, %0d currents, %0d capacitances, %0d wordline points)",
                path, scalars, levels_wl, levels_bl, currents, caps, rises);
        for (i = 1; i < RISE_POINTS; i++)
            if (rise_time[i] <= rise_time[i - 1] || rise_fraction[i] <= rise_fraction[i - 1])
                $fatal(1, "ps_core_model: wordline points in %s do not rise", path);
        if (split_small <= 0.0 || split_small >= vdd)
            $fatal(1, "ps_core_model: small split %g V in %s is not between 0 and vdd", split_small, path);
        if (t_sae <= 0 || t_precharge <= t_sae
                || r_header <= 0 || c_rail <= 0 || i_idle <= 0 || t_resolve_full <= 0)
            $fatal(1, "ps_core_model: implausible timing or rail figures in %s", path);
    end

    // table lookup
    function automatic real interpolate(real x, real x0, real x1, real y0, real y1);
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
    endfunction

    function automatic int bl_index(real v);
        int j;
        j = 0;
        while (j < BL_POINTS - 2 && v > bl_level[j + 1]) j++;
        return j;
    endfunction

    // current into a cell storing 0, uA; below the lowest wordline level it
    // falls linearly to zero
    function automatic real read_current(real v_bl, real v_wl);
        int i, j;
        real low, high, v;
        if (v_wl <= 0.0 || v_bl <= 0.0) return 0.0;
        v = (v_bl > bl_level[BL_POINTS - 1]) ? bl_level[BL_POINTS - 1] : v_bl;
        j = bl_index(v);
        if (v_wl <= wl_level[0]) begin
            high = interpolate(v, bl_level[j], bl_level[j + 1], cell_current[0][j], cell_current[0][j + 1]);
            return high * v_wl / wl_level[0];
        end
        i = 0;
        while (i < WL_POINTS - 2 && v_wl > wl_level[i + 1]) i++;
        low = interpolate(v, bl_level[j], bl_level[j + 1], cell_current[i][j], cell_current[i][j + 1]);
        high = interpolate(v, bl_level[j], bl_level[j + 1], cell_current[i + 1][j], cell_current[i + 1][j + 1]);
        return interpolate(v_wl, wl_level[i], wl_level[i + 1], low, high);
    endfunction

    function automatic real capacitance(real v);
        int j;
        if (v <= bl_level[0]) return bitline_cap[0];
        if (v >= bl_level[BL_POINTS - 1]) return bitline_cap[BL_POINTS - 1];
        j = bl_index(v);
        return interpolate(v, bl_level[j], bl_level[j + 1], bitline_cap[j], bitline_cap[j + 1]);
    endfunction

    // wordline from the row path run, as a fraction of its rail, time from
    // CLK rise; straight to 0 before the first point and to 1 after the last
    function automatic real wordline(real t);
        real rate;
        int i;
        if (t < rise_time[0]) begin
            rate = (rise_fraction[1] - rise_fraction[0]) / (rise_time[1] - rise_time[0]);
            return (rise_fraction[0] - rate * (rise_time[0] - t) > 0.0) ? rise_fraction[0] - rate * (rise_time[0] - t) : 0.0;
        end
        for (i = 1; i < RISE_POINTS; i++)
            if (t < rise_time[i])
                return interpolate(t, rise_time[i - 1], rise_time[i], rise_fraction[i - 1], rise_fraction[i]);
        rate = (rise_fraction[RISE_POINTS - 1] - rise_fraction[RISE_POINTS - 2])
            / (rise_time[RISE_POINTS - 1] - rise_time[RISE_POINTS - 2]);
        return (rise_fraction[RISE_POINTS - 1] + rate * (t - rise_time[RISE_POINTS - 1]) < 1.0)
            ? rise_fraction[RISE_POINTS - 1] + rate * (t - rise_time[RISE_POINTS - 1]) : 1.0;
    endfunction

    function automatic real wordline_start();
        return rise_time[0] - rise_fraction[0] * (rise_time[1] - rise_time[0]) / (rise_fraction[1] - rise_fraction[0]);
    endfunction

    // resolve time, log-linear in the split between the small and the full split
    function automatic real resolve(real split);
        real t;
        t = t_resolve_full + (t_resolve_small - t_resolve_full) * $ln(vdd / split) / $ln(vdd / split_small);
        return (t > 0.0) ? t : 0.0;
    endfunction

    // VDDP: header on-resistance into the rail capacitance; idle current
    // discharges the rail once the header is open
    real rail_from, rail_since;
    bit header_open;

    function automatic real vddp_now();
        real tau, age;
        age = $realtime - rail_since;
        if (header_open) begin
            tau = c_rail * vdd / i_idle;
            return rail_from * $exp(-age / tau);
        end
        tau = r_header * c_rail * 1e-6;
        return vdd + (rail_from - vdd) * $exp(-age / tau);
    endfunction

    task automatic violation(string rule);
        violations++;
        $display("ps_core_model: %0.3f ns: %s", $realtime, rule);
    endtask

    initial begin
        #0;
        header_open = HDR_OFF !== 1'b0;
        rail_from = header_open ? 0.0 : vdd;
        rail_since = 0.0;
        for (int w = 0; w < WORDS; w++) memory[w] = 'x;
        for (int c = 0; c < BITS; c++) begin
            bl[c] = vdd;
            blb[c] = vdd;
        end
        Q = 'x;
        hold = CLAMP === 1'b1;
        violations = 0;
        split_min = 1e9;
        t_half = -1.0;
        slope = 0.0;
        t_access = 0.0;
        reads = 0;
        energy = 0.0;
        power_on = 0;
    end

    // the rail level is carried over each change of the header
    always @(HDR_OFF) begin
        rail_from = vddp_now();
        rail_since = $realtime;
        header_open = HDR_OFF !== 1'b0;
    end

    // CLAMP may rise in the same instant as the header opens
    always @(posedge HDR_OFF) begin
        #0.001;
        if (CLAMP !== 1'b1) begin
            violation("header opened with CLAMP low");
            Q <= 'x;
        end
    end

    always @(negedge CLAMP)
        if (HDR_OFF !== 1'b0) violation("CLAMP released with the header open");

    always @(posedge CLAMP) hold = 1'b1;

    // time at which a bitline stepping from v_old to v_new passes level, or -1
    function automatic real crossing(real v_old, real v_new, real level);
        if (v_old >= level && v_new < level)
            return $realtime + STEP * (v_old - level) / (v_old - v_new);
        return -1.0;
    endfunction

    // access cycle
    logic access, writing, failed, sampled_pd;
    logic [3:0] row;
    logic [BITS-1:0] data;
    real t_rise, t_fall;
    bit fallen;

    always @(posedge CLK) begin : rise
        real t, v_wl, rail, start, v_fall, v_before, t_first, t_last;
        bit busy, checked;

        // precharge stays on through the low phase, so the bitlines start
        // from the rail as it is at the rise
        rail = vddp_now();
        for (int c = 0; c < BITS; c++) begin
            bl[c] = rail;
            blb[c] = rail;
        end

        t_rise = $realtime;
        fallen = 0;
        row = A;
        writing = WE;
        data = D;
        sampled_pd = PD;
        access = 1'b0;
        failed = 1'b0;
        if (power_on) energy += e_periphery;
        if ($isunknown(PD)) violation("PD unknown at the clock rise");

        // WLEN is CLK and ACCESS and not CLAMP: a CLAMP that falls just after
        // the rise still lets this access through, so CLAMP is taken when the
        // wordline would start
        #(wordline_start());
        if ($isunknown(CLAMP)) violation("CLAMP unknown at the wordline start");
        access = sampled_pd === 1'b0 && CLAMP === 1'b0 && CLK === 1'b1;
        if (access && (header_open || vddp_now() < WORKING_FRACTION * vdd)) begin
            violation($sformatf("access before VDDP recovered (%0.3f V)", vddp_now()));
            failed = 1'b1;
        end

        if (access) begin
            checked = 0;
            start = bl[0];
            v_fall = start;
            busy = 1;
            t_first = -1.0;
            t_last = -1.0;
            while (!(fallen && $realtime >= t_fall + t_wl_off)) begin
                t = $realtime - t_rise;
                rail = vddp_now();
                v_wl = wordline(t) * rail;
                if (!checked && t >= t_wl50) begin
                    checked = 1;
                    if (!failed && rail < WORKING_FRACTION * vdd) begin
                        violation($sformatf("wordline rose with VDDP at %0.3f V", rail));
                        failed = 1'b1;
                    end
                    if (writing) begin
                        memory[row] = failed ? 'x : data;
                        for (int c = 0; c < BITS; c++)
                            if (data[c] === 1'b1) blb[c] = 0.0;
                            else if (data[c] === 1'b0) bl[c] = 0.0;
                    end
                end

                // settled bitlines wait for the wordline to fall
                if (checked && (writing || !busy)) begin
                    wait (fallen);
                    if (t_fall + t_wl_off > $realtime) #(t_fall + t_wl_off - $realtime);
                    break;
                end

                // every column of a read follows the same trajectory
                v_before = v_fall;
                v_fall -= read_current(v_fall, v_wl) / capacitance(v_fall) * STEP;
                busy = t < rise_time[RISE_POINTS - 1] || v_fall > 0.005;
                for (int c = 0; c < BITS; c++)
                    if (memory[row][c] === 1'b1) blb[c] = v_fall;
                    else if (memory[row][c] === 1'b0) bl[c] = v_fall;

                // the first read
                if (!writing && reads == 0) begin
                    if (t_first < 0) t_first = crossing(v_before, v_fall, start - 0.010);
                    if (t_last < 0) begin
                        t_last = crossing(v_before, v_fall, start - 0.110);
                        if (t_first > 0 && t_last > t_first) slope = -100.0 / (t_last - t_first);
                    end
                    if (t_half < 0) begin
                        t_half = crossing(v_before, v_fall, vdd / 2);
                        if (t_half >= 0) t_half -= t_rise + t_wl50;
                    end
                end
                #(STEP);
            end
        end
    end

    // sense and precharge
    always @(negedge CLK) begin : fall
        real split, rail, t_valid;
        logic bit_value;

        t_fall = $realtime;
        fallen = 1;
        #(t_sae);
        for (int c = 0; c < BITS; c++) begin
            split = bl[c] - blb[c];
            if (access) begin
                if (failed || memory[row][c] === 1'bx) begin
                    Q[c] <= #(t_resolve_full) 1'bx;
                end else if ((split - offset) < UNDECIDED && (split - offset) > -UNDECIDED) begin
                    Q[c] <= #(t_resolve_full) 1'bx;
                end else begin
                    bit_value = split > offset;
                    t_valid = resolve((split - offset) > 0 ? split - offset : offset - split);
                    Q[c] <= #(t_valid) bit_value;
                    if (!writing) begin
                        if (t_fall + t_sae + t_valid - t_rise > t_access)
                            t_access = t_fall + t_sae + t_valid - t_rise;
                        if (memory[row][c] === 1'b1 && split < split_min) split_min = split;
                        if (memory[row][c] === 1'b0 && -split < split_min) split_min = -split;
                    end
                end
            end else if (!hold && CLAMP !== 1'b1) begin
                if (c == 0) violation("sense enable with no access and the output not held");
                Q[c] <= #(t_resolve_full) 1'bx;
            end
        end
        if (access && !writing && !failed) reads++;
        if (access && CLAMP === 1'b0) hold = 1'b0;

        #(t_precharge - t_sae);
        rail = vddp_now();
        for (int c = 0; c < BITS; c++) begin
            if (power_on) energy += vdd * (recharge(bl[c], rail) + recharge(blb[c], rail)) * 1e-3;
            bl[c] = rail;
            blb[c] = rail;
        end
    end

    // charge to bring a bitline back to the rail, fC
    function automatic real recharge(real from, real to);
        real v, q, step;
        q = 0.0;
        step = 0.01;
        for (v = from; v < to; v += step)
            q += capacitance(v + step / 2) * ((v + step < to) ? step : to - v);
        return q;
    endfunction

    task automatic power_window(bit on);
        if (on) begin
            power_on = 1;
            energy = 0.0;
            power_start = $realtime;
        end else begin
            power_on = 0;
            power_stop = $realtime;
        end
    endtask

    task automatic report();
        $display("split_mv = %.2f", split_min * 1000.0);
        $display("t_half_ns = %.4f", t_half);
        $display("slope_mv_ns = %.1f", slope);
        $display("t_access_ns = %.3f", t_access);
        $display("p_active_uw = %.1f", energy / (power_stop - power_start) * 1e3);
        $display("violations = %0d", violations);
    endtask

endmodule
