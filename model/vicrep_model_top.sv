`default_nettype none

// parameters as plusargs (+name=value) in SI units
module vicrep_model_top;

    real vdd;
    real t_clk_to_busy, t_lead, t_driver, t_trip, t_sae_stage, t_wordline;
    real t_sense_rise, t_dout_rise, t_sense_fall, t_dout_fall;
    real i_cell, c_bl, m, c_dbl, v_trip;
    real t_sleep, t_weak_on, t_main_on, weak_share, c_vvdd, i_header, tau, v_schmitt, t_detect, t_iso_rdy;
    real t_dbl, t_sae, t_wl, t_path_a, split, t_access, t_rail, t_filter, t_wake;
    int missing = 0;

    vicrep_model model (
        .vdd(vdd),
        .t_clk_to_busy(t_clk_to_busy), .t_lead(t_lead), .t_driver(t_driver), .t_trip(t_trip),
        .t_sae_stage(t_sae_stage), .t_wordline(t_wordline),
        .t_sense_rise(t_sense_rise), .t_dout_rise(t_dout_rise),
        .t_sense_fall(t_sense_fall), .t_dout_fall(t_dout_fall),
        .i_cell(i_cell), .c_bl(c_bl), .m(m), .c_dbl(c_dbl), .v_trip(v_trip),
        .t_sleep(t_sleep), .t_weak_on(t_weak_on), .t_main_on(t_main_on), .weak_share(weak_share),
        .c_vvdd(c_vvdd), .i_header(i_header), .tau(tau), .v_schmitt(v_schmitt),
        .t_detect(t_detect), .t_iso_rdy(t_iso_rdy),
        .t_dbl(t_dbl), .t_sae(t_sae), .t_wl(t_wl), .t_path_a(t_path_a), .split(split),
        .t_access(t_access), .t_rail(t_rail), .t_filter(t_filter), .t_wake(t_wake)
    );

    task automatic take(input string name, output real value);
        if (!$value$plusargs({name, "=%f"}, value)) begin
            $display("missing parameter %s", name);
            value = 0.0;
            missing++;
        end
    endtask

    initial begin
        take("vdd", vdd);
        take("t_clk_to_busy", t_clk_to_busy);
        take("t_lead", t_lead);
        take("t_driver", t_driver);
        take("t_trip", t_trip);
        take("t_sae_stage", t_sae_stage);
        take("t_wordline", t_wordline);
        take("t_sense_rise", t_sense_rise);
        take("t_dout_rise", t_dout_rise);
        take("t_sense_fall", t_sense_fall);
        take("t_dout_fall", t_dout_fall);
        take("i_cell", i_cell);
        take("c_bl", c_bl);
        take("m", m);
        take("c_dbl", c_dbl);
        take("v_trip", v_trip);
        take("t_sleep", t_sleep);
        take("t_weak_on", t_weak_on);
        take("t_main_on", t_main_on);
        take("weak_share", weak_share);
        take("c_vvdd", c_vvdd);
        take("i_header", i_header);
        take("tau", tau);
        take("v_schmitt", v_schmitt);
        take("t_detect", t_detect);
        take("t_iso_rdy", t_iso_rdy);
        if (missing != 0)
            $fatal(1, "%0d parameters missing", missing);

        #1;
        $display("access_ns = %.6f", 1e9 * t_access);
        $display("split_mv = %.3f", 1e3 * split);
        $display("wake_ns = %.6f", 1e9 * t_wake);
        $display("dbl_ps = %.3f", 1e12 * t_dbl);
        $display("path_a_ps = %.3f", 1e12 * t_path_a);
        $display("path_b_ps = %.3f", 1e12 * t_sae);
        $display("wordline_ps = %.3f", 1e12 * t_wl);
        $display("rail_ps = %.3f", 1e12 * t_rail);
        $display("filter_ps = %.3f", 1e12 * t_filter);
        $finish(0);
    end

endmodule

`default_nettype wire
