`default_nettype none

// inputs in s, A, F and V
module vicrep_model (
    input  real vdd,

    // path B: CLK to BUSY, BUSY to WLSUM, WLSUM to the driver gate, the dummy
    // bitline's trip to SAE_RAW, SAE_RAW to SAE
    input  real t_clk_to_busy,
    input  real t_lead,
    input  real t_driver,
    input  real t_trip,
    input  real t_sae_stage,

    // path A: BUSY to the wordline at half the cell's current
    input  real t_wordline,

    // SAE to the falling sense output, and that output to Q, for each Q edge
    input  real t_sense_rise,
    input  real t_dout_rise,
    input  real t_sense_fall,
    input  real t_dout_fall,

    // bitline and dummy bitline
    input  real i_cell,
    input  real c_bl,
    input  real m,
    input  real c_dbl,
    input  real v_trip,

    // wake-up: PD to SLEEP, SLEEP to each header stage, the weak stage's share
    // of the header current, the rail's charge as a capacitance, the filter's
    // time constant, the Schmitt threshold, its delay, and PGOOD to RDY
    input  real t_sleep,
    input  real t_weak_on,
    input  real t_main_on,
    input  real weak_share,
    input  real c_vvdd,
    input  real i_header,
    input  real tau,
    input  real v_schmitt,
    input  real t_detect,
    input  real t_iso_rdy,

    output real t_dbl,
    output real t_sae,
    output real t_wl,
    output real t_path_a,
    output real split,
    output real t_access,
    output real t_rail,
    output real t_filter,
    output real t_wake
);

    // rail from SLEEP: the weak stage alone until the main stage turns on
    function automatic real rail_time(input real charge, input real i_weak, input real i_both,
                                      input real t_weak, input real t_main);
        real weak_charge;
        weak_charge = i_weak * (t_main - t_weak);
        if (charge <= weak_charge)
            return t_weak + charge / i_weak;
        return t_main + (charge - weak_charge) / i_both;
    endfunction

    // filter output for a rail rising linearly at slope from time 0
    function automatic real filter_ramp(input real slope, input real time_constant, input real t);
        return slope * (t - time_constant * (1.0 - $exp(-t / time_constant)));
    endfunction

    // the rail rises linearly to 0.95 vdd over ramp and then stands at vdd; the
    // filter's crossing of threshold after the end of the ramp, negative within it
    function automatic real filter_delay(input real supply, input real ramp, input real time_constant,
                                         input real threshold);
        real slope, v_end, low, high, middle;
        slope = 0.95 * supply / ramp;
        v_end = filter_ramp(slope, time_constant, ramp);
        if (v_end < threshold)
            return time_constant * $ln((supply - v_end) / (supply - threshold));

        low = 0.0;
        high = ramp;
        for (int iteration = 0; iteration < 60; iteration++) begin
            middle = 0.5 * (low + high);
            if (filter_ramp(slope, time_constant, middle) < threshold)
                low = middle;
            else
                high = middle;
        end
        return 0.5 * (low + high) - ramp;
    endfunction

    // access: path B, then the slower Q edge
    assign t_dbl = c_dbl * (vdd - v_trip) / (m * i_cell);
    assign t_sae = t_clk_to_busy + t_lead + t_driver + t_dbl + t_trip + t_sae_stage;
    assign t_access = t_sae + ((t_sense_rise + t_dout_rise > t_sense_fall + t_dout_fall)
                               ? t_sense_rise + t_dout_rise : t_sense_fall + t_dout_fall);

    // split: the cell's current from the wordline's arrival to SAE
    assign t_wl = t_clk_to_busy + t_wordline;
    assign t_path_a = t_wl + c_bl * 0.1 * vdd / i_cell;
    assign split = (t_sae > t_wl) ? i_cell * (t_sae - t_wl) / c_bl : 0.0;

    // wake: SLEEP, the rail to 95% of vdd, the filter to the threshold, the
    // detector, and ISO to RDY
    assign t_rail = rail_time(c_vvdd * 0.95 * vdd, weak_share * i_header, i_header, t_weak_on, t_main_on);
    assign t_filter = filter_delay(vdd, t_rail - t_weak_on, tau, v_schmitt);
    assign t_wake = t_sleep + t_rail + t_filter + t_detect + t_iso_rdy;

endmodule

`default_nettype wire
