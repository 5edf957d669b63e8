`timescale 1ns / 1ps

// Stimulus lies on a 10 ps grid and the rail and detector model steps 2 ps
// after it. Every check is made 1 or 5 ps after a change, so a check never
// shares a time step with a change.
module sequencer_tb;

    logic PD = 1'b1;
    logic PGOOD = 1'b0;
    logic ISO_FB = 1'b0;
    wire SLEEP, ISO, RDY;

    sequencer dut (
        .PD(PD),
        .PGOOD(PGOOD),
        .ISO_FB(ISO_FB),
        .SLEEP(SLEEP),
        .ISO(ISO),
        .RDY(RDY)
    );

    int checks = 0;
    int failures = 0;
    string case_name = "start";

    task automatic fail(input string what);
        failures++;
        if (failures <= 40)
            $display("FAIL %0.3f ns, %s: %s (PD PGOOD ISO_FB = %b%b%b, SLEEP ISO RDY = %b%b%b)",
                     $realtime, case_name, what, PD, PGOOD, ISO_FB, SLEEP, ISO, RDY);
    endtask

    // gated rail and detector
    realtime collapse_time = 3.0;
    realtime ramp_time = 2.5;
    realtime force_time = 0.2;
    realtime filter_time = 3.0;
    logic detector = 1'b1;
    logic rail = 1'b0;
    realtime pd_since = 0.0;
    realtime rail_since = 0.0;

    always @(PD) pd_since = $realtime;

    function automatic bit elapsed(input realtime since, input realtime span);
        return $realtime - since >= span - 0.001;
    endfunction

    // the model steps 2 ps after the stimulus grid, so it always sees PD settled
    initial begin
        #0.002;
        forever begin
            if (PD === 1'b1 && rail && elapsed(pd_since, collapse_time)) begin
                rail = 1'b0;
                rail_since = $realtime;
            end else if (PD === 1'b0 && !rail && elapsed(pd_since, ramp_time)) begin
                rail = 1'b1;
                rail_since = $realtime;
            end

            // PD pulls PGOOD low directly, the filter recharges once the rail is good
            if (detector) begin
                if (PD === 1'b1 && PGOOD !== 1'b0 && elapsed(pd_since, force_time))
                    PGOOD = 1'b0;
                else if (PD === 1'b0 && rail && PGOOD !== 1'b1
                         && elapsed(pd_since, filter_time) && elapsed(rail_since, filter_time))
                    PGOOD = 1'b1;
            end
            #0.01;
        end
    end

    // ISO returned by ctrl, modelled low while the gated rail is down; in the
    // macro ctrl's output floats then and leaks low
    realtime feedback_delay = 0.3;
    logic iso_at_ctrl = 1'b0;

    always @(ISO or rail) iso_at_ctrl = ISO & rail;
    always @(iso_at_ctrl) ISO_FB <= #(feedback_delay) iso_at_ctrl;

    // ctrl's view: ISO_FB now is ISO one feedback delay ago
    logic held_seen = 1'b0;
    realtime iso_rise = 0.0;
    realtime iso_fall = 0.0;
    realtime pgood_rise = 0.0;

    always @(posedge ISO) begin
        iso_rise = $realtime;
        held_seen = 1'b0;
    end
    always @(negedge ISO) iso_fall = $realtime;
    always @(posedge PGOOD) pgood_rise = $realtime;

    // ctrl has shown the ISO high of this isolation
    always @(posedge ISO_FB)
        if (elapsed(iso_rise, feedback_delay) && (iso_fall <= iso_rise || !elapsed(iso_fall, feedback_delay)))
            held_seen = 1'b1;

    function automatic bit known(input logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    always @(PD or PGOOD or ISO_FB or SLEEP or ISO or RDY) begin
        #0.005;
        checks++;
        if (!known(SLEEP) || !known(ISO) || !known(RDY))
            fail("unknown output");
        else if (SLEEP !== PD)
            fail("SLEEP differs from PD");
        else if (PD && (!ISO || RDY))
            fail("PD high without ISO high and RDY low");
        else if (RDY && (ISO || ISO_FB))
            fail("RDY high while ISO or ISO_FB is high");
    end

    always @(posedge RDY) begin
        #0.001;
        checks++;
        if (!held_seen || !elapsed(iso_fall, feedback_delay))
            fail("RDY rose before ctrl showed this ISO high and then low");
    end

    always @(negedge RDY) begin
        #0.001;
        checks++;
        if (PD !== 1'b1)
            fail("RDY fell with PD low");
    end

    always @(posedge ISO) begin
        #0.001;
        checks++;
        if (PD !== 1'b1)
            fail("ISO rose with PD low");
    end

    always @(negedge ISO) begin
        #0.001;
        checks++;
        if (PD !== 1'b0 || PGOOD !== 1'b1 || !held_seen)
            fail("ISO fell without PD low, PGOOD high and ctrl holding");
    end

    // back onto the stimulus grid after a wait on a model event
    task automatic align;
        longint now_ps = longint'($realtime * 1000.0);
        if (now_ps % 10 != 0)
            #((10 - now_ps % 10) / 1000.0);
    endtask

    // directed expectations
    task automatic expect_now(input logic sleep, iso, rdy, input string what);
        align;
        #0.005;
        checks++;
        if (SLEEP !== sleep || ISO !== iso || RDY !== rdy)
            fail($sformatf("%s, expected SLEEP ISO RDY = %b%b%b", what, sleep, iso, rdy));
        #0.005;
    endtask

    task automatic expect_within(input realtime span, input logic sleep, iso, rdy, input string what);
        realtime start = $realtime;
        while ((SLEEP !== sleep || ISO !== iso || RDY !== rdy) && !elapsed(start, span))
            #0.01;
        expect_now(sleep, iso, rdy, $sformatf("%s within %0.2f ns", what, span));
    endtask

    task automatic begin_case(input string name);
        case_name = name;
    endtask

    // long power-down: rail collapsed, every pending feedback event landed
    task automatic power_down(input realtime feedback);
        detector = 1'b1;
        PD = 1'b1;
        expect_now(1, 1, 0, "PD high");
        #(20.0 + 2 * feedback_delay);
        feedback_delay = feedback;
        expect_now(1, 1, 0, "PD held high");
    endtask

    task automatic wake(input string what);
        PD = 1'b0;
        expect_now(0, 1, 0, {what, ", PD low"});
        expect_within(ramp_time + filter_time + 2 * feedback_delay + 1.0, 0, 0, 1, {what, ", RDY"});
    endtask

    // ready with PGOOD high, in an isolated state of its own
    task automatic ready(input realtime feedback);
        power_down(feedback);
        wake("ready");
    endtask

    task automatic power_up;
        begin_case("power-up");
        feedback_delay = 0.3;
        expect_now(1, 1, 0, "VDD ramp, PD high");
        #20;
        expect_now(1, 1, 0, "PD held high");
        PD = 1'b0;
        expect_now(0, 1, 0, "PD low, SLEEP released");
        wait (rail === 1'b1);
        expect_now(0, 1, 0, "rail good, PGOOD still low");
        wait (ISO_FB === 1'b1);
        expect_now(0, 1, 0, "ctrl holding");
        wait (PGOOD === 1'b1);
        expect_now(0, 0, 0, "PGOOD high, ISO low, RDY waiting for ISO_FB");
        wait (ISO_FB === 1'b0);
        expect_now(0, 0, 1, "ISO_FB low, RDY high");
        #50;
        expect_now(0, 0, 1, "RDY held");
    endtask

    // design review S5: the pulse is shorter than the header edge and the
    // detector never lets PGOOD fall
    task automatic short_pulse(input realtime width, input realtime feedback);
        begin_case($sformatf("S5 PD pulse %0.2f ns, PGOOD held high, feedback %0.2f ns", width, feedback));
        ready(feedback);
        detector = 1'b0;
        PGOOD = 1'b1;
        PD = 1'b1;
        expect_now(1, 1, 0, "PD high");
        #(width - 0.01);
        PD = 1'b0;
        if (width < feedback)
            expect_now(0, 1, 0, "PD low, ctrl not yet holding");
        else
            expect_now(0, 0, 0, "PD low, ctrl holding");
        expect_within(2 * feedback + 1.0, 0, 0, 1, "RDY back");
        #20;
        expect_now(0, 0, 1, "RDY held");
        detector = 1'b1;
    endtask

    task automatic pulse(input realtime width, input realtime feedback);
        begin_case($sformatf("PD pulse %0.2f ns, detector, feedback %0.2f ns", width, feedback));
        ready(feedback);
        PD = 1'b1;
        expect_now(1, 1, 0, "PD high");
        #(width - 0.01);
        PD = 1'b0;
        expect_now(0, 1, 0, "PD low");
        expect_within(ramp_time + filter_time + 2 * feedback + 1.0, 0, 0, 1, "RDY back");
        #20;
        expect_now(0, 0, 1, "RDY held");
    endtask

    task automatic pgood_falls;
        begin_case("PGOOD falls while ready");
        ready(0.3);
        detector = 1'b0;
        PGOOD = 1'b0;
        expect_now(0, 0, 1, "PGOOD low, latch keeps");
        #30;
        expect_now(0, 0, 1, "PGOOD low, RDY held");
        PGOOD = 1'b1;
        expect_now(0, 0, 1, "PGOOD back");
        PGOOD = 1'b0;
        expect_now(0, 0, 1, "PGOOD low again");
        PD = 1'b1;
        expect_now(1, 1, 0, "PD high with PGOOD low");
        #10;
        PD = 1'b0;
        expect_now(0, 1, 0, "PD low, PGOOD low");
        #30;
        expect_now(0, 1, 0, "waiting for PGOOD");
        PGOOD = 1'b1;
        expect_now(0, 0, 0, "PGOOD high");
        expect_within(2 * feedback_delay + 0.1, 0, 0, 1, "RDY");
        detector = 1'b1;

        begin_case("PGOOD falls while ISO_FB is still high");
        ready(2.0);
        PD = 1'b1;
        #10;
        detector = 1'b0;
        PD = 1'b0;
        PGOOD = 1'b0;
        #10;
        expect_now(0, 1, 0, "rail good, PGOOD low");
        PGOOD = 1'b1;
        expect_now(0, 0, 0, "PGOOD high");
        #0.5;
        PGOOD = 1'b0;
        expect_now(0, 0, 0, "PGOOD low, ISO_FB high");
        expect_within(2.1, 0, 0, 1, "RDY after ISO_FB");
        #10;
        expect_now(0, 0, 1, "RDY held");

        begin_case("PGOOD pulse while waiting for release");
        PD = 1'b1;
        #10;
        PD = 1'b0;
        #10;
        expect_now(0, 1, 0, "waiting for PGOOD");
        PGOOD = 1'b1;
        #0.2;
        PGOOD = 1'b0;
        expect_now(0, 0, 0, "released by a 0.2 ns PGOOD level");
        expect_within(2.1, 0, 0, 1, "RDY");
        detector = 1'b1;
    endtask

    // design review M2: RDY waits for ctrl however late ISO_FB comes
    task automatic late_feedback(input realtime feedback);
        realtime released_at;
        begin_case($sformatf("ISO_FB late by %0.1f ns", feedback));
        power_down(feedback);
        PD = 1'b0;
        expect_now(0, 1, 0, "PD low");
        wait (PGOOD === 1'b1);
        expect_now(0, 1, 0, "PGOOD high, ctrl not yet holding");
        wait (ISO_FB === 1'b1);
        released_at = $realtime;
        expect_now(0, 0, 0, "ISO_FB high, ISO low");
        #(released_at + feedback / 2 - $realtime);
        expect_now(0, 0, 0, "half way, ISO_FB still high");
        #(released_at + feedback - 0.03 - $realtime);
        expect_now(0, 0, 0, "just before ISO_FB falls");
        wait (ISO_FB === 1'b0);
        if ($realtime - released_at < feedback - 0.001)
            fail("ISO_FB fell early");
        expect_now(0, 0, 1, "ISO_FB low, RDY high");
    endtask

    // ctrl never returns ISO while the rail is up: the macro must stay isolated
    task automatic feedback_stuck_low;
        begin_case("ISO_FB stuck low after a short PD pulse");
        ready(0.3);
        detector = 1'b0;
        PGOOD = 1'b1;
        force ISO_FB = 1'b0;
        PD = 1'b1;
        expect_now(1, 1, 0, "PD high");
        #0.09;
        PD = 1'b0;
        expect_now(0, 1, 0, "PD low");
        #20;
        expect_now(0, 1, 0, "no ISO_FB, still isolated");
        release ISO_FB;
        ISO_FB <= #(feedback_delay) iso_at_ctrl;
        expect_within(1.0, 0, 0, 1, "ISO_FB free, RDY");
        detector = 1'b1;
    endtask

    task automatic pd_in_every_state;
        begin_case("PD rises while waiting for the rail");
        power_down(0.3);
        PD = 1'b0;
        #1;
        expect_now(0, 1, 0, "rail still down");
        PD = 1'b1;
        expect_now(1, 1, 0, "PD high");
        #10;
        wake("recovery");

        begin_case("PD rises while waiting for PGOOD");
        power_down(0.3);
        PD = 1'b0;
        wait (ISO_FB === 1'b1);
        #0.5;
        expect_now(0, 1, 0, "rail good, PGOOD low");
        PD = 1'b1;
        expect_now(1, 1, 0, "PD high");
        #10;
        wake("recovery");

        begin_case("PD rises while RDY waits for ISO_FB");
        power_down(1.0);
        PD = 1'b0;
        wait (PGOOD === 1'b1);
        #0.2;
        expect_now(0, 0, 0, "released, ISO_FB high");
        PD = 1'b1;
        expect_now(1, 1, 0, "PD high");
        #0.3;
        PD = 1'b0;
        expect_now(0, 1, 0, "PD low");
        wake("recovery");

        begin_case("PD pulse while RDY waits for ISO_FB, PGOOD held high");
        power_down(2.0);
        PD = 1'b0;
        wait (PGOOD === 1'b1);
        #0.5;
        expect_now(0, 0, 0, "released, ISO low not yet at ctrl");
        detector = 1'b0;
        PD = 1'b1;
        #0.3;
        PD = 1'b0;
        expect_now(0, 1, 0, "PD low, ISO_FB high from before the pulse");
        wait (ISO_FB === 1'b0);
        expect_now(0, 1, 0, "earlier ISO low reached ctrl");
        expect_within(5.0, 0, 0, 1, "RDY after the pulse's round trip");
        #20;
        expect_now(0, 0, 1, "RDY held");
        detector = 1'b1;

        begin_case("PD rises while ready");
        ready(0.3);
        PD = 1'b1;
        expect_now(1, 1, 0, "PD high");
        #10;
        wake("recovery");

        begin_case("PD rises while ready with PGOOD low");
        ready(0.3);
        detector = 1'b0;
        PGOOD = 1'b0;
        expect_now(0, 0, 1, "PGOOD low");
        PD = 1'b1;
        expect_now(1, 1, 0, "PD high");
        detector = 1'b1;
        #10;
        wake("recovery");

        begin_case("PD rises while ctrl has not yet shown ISO");
        ready(2.0);
        detector = 1'b0;
        PGOOD = 1'b1;
        PD = 1'b1;
        #0.5;
        PD = 1'b0;
        expect_now(0, 1, 0, "PD low, ISO_FB still low");
        PD = 1'b1;
        expect_now(1, 1, 0, "PD high again");
        #0.1;
        PD = 1'b0;
        expect_within(5.0, 0, 0, 1, "RDY");
        detector = 1'b1;

        begin_case("PD and PGOOD change in one step");
        ready(0.3);
        detector = 1'b0;
        PD = 1'b1;
        PGOOD = 1'b0;
        expect_now(1, 1, 0, "PD high, PGOOD low together");
        #10;
        PD = 1'b0;
        PGOOD = 1'b1;
        expect_now(0, 1, 0, "PD low, PGOOD high together, ISO_FB low");
        expect_within(ramp_time + 2 * feedback_delay + 1.0, 0, 0, 1, "RDY");
        PD = 1'b1;
        PGOOD = 1'b1;
        expect_now(1, 1, 0, "PD high, PGOOD still high");
        #0.01;
        PD = 1'b0;
        expect_now(0, 1, 0, "10 ps pulse ended");
        expect_within(2.0, 0, 0, 1, "RDY");
        detector = 1'b1;
    endtask

    // fixed-seed walk through pulse widths, low times and rail droops
    int seed = 20240611;
    realtime widths[] = '{0.01, 0.05, 0.1, 0.2, 0.5, 1.0, 1.5, 2.0, 3.0, 5.0, 20.0};
    realtime lows[] = '{0.1, 0.5, 1.0, 2.0, 4.0, 6.0, 8.0, 12.0, 30.0};
    realtime feedbacks[] = '{0.05, 0.3, 1.0, 4.0};

    function automatic realtime pick(input realtime values[], input int count);
        int index = $unsigned($random(seed)) % count;
        return values[index];
    endfunction

    function automatic realtime jitter(input int steps);
        return 0.01 * ($unsigned($random(seed)) % steps);
    endfunction

    task automatic walk(input int count);
        realtime low, high, droop_at, droop_for, latest;
        foreach (feedbacks[f]) begin
            begin_case($sformatf("walk, feedback %0.2f ns", feedbacks[f]));
            power_down(feedbacks[f]);
            repeat (count) begin
                low = pick(lows, lows.size()) + jitter(50);
                high = pick(widths, widths.size()) + jitter(3);
                PD = 1'b0;
                if ($unsigned($random(seed)) % 4 == 0) begin
                    droop_at = 0.01 + jitter(int'(low * 100));
                    droop_for = 0.01 + jitter(300);
                    #(droop_at);
                    if (PD === 1'b0 && droop_at < low) begin
                        detector = 1'b0;
                        PGOOD = 1'b0;
                        #(droop_for);
                        detector = 1'b1;
                    end
                    if ($realtime - pd_since < low)
                        #(low - ($realtime - pd_since));
                end else begin
                    #(low);
                end

                // PGOOD high long enough for the release and the feedback round trip
                latest = pgood_rise > pd_since ? pgood_rise : pd_since;
                latest = rail_since > latest ? rail_since : latest;
                if (PGOOD === 1'b1 && rail && elapsed(latest, 2 * feedback_delay + 0.1))
                    expect_now(0, 0, 1, "ready before PD rises");
                PD = 1'b1;
                #(high);
            end
        end
    endtask

    initial begin
        power_up;
        foreach (widths[w]) begin
            if (widths[w] <= 1.5) begin
                short_pulse(widths[w], 0.3);
                short_pulse(widths[w], 2.0);
            end
            pulse(widths[w], 0.3);
        end
        pgood_falls;
        late_feedback(5.0);
        late_feedback(40.0);
        feedback_stuck_low;
        pd_in_every_state;
        walk(60);

        #20;
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
