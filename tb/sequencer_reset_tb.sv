`timescale 1ns / 1ps

// Both latches start unknown and so does every input, as while VDD ramps.
module sequencer_reset_tb;

    logic PD = 1'bx;
    logic PGOOD = 1'bx;
    logic ISO_FB = 1'bx;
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

    task automatic expect_outputs(input logic sleep, iso, rdy, input string what);
        #1;
        checks++;
        if (SLEEP !== sleep || ISO !== iso || RDY !== rdy) begin
            failures++;
            $display("FAIL %0.3f ns, %s: SLEEP ISO RDY = %b%b%b, expected %b%b%b",
                     $realtime, what, SLEEP, ISO, RDY, sleep, iso, rdy);
        end
    endtask

    initial begin
        #1;
        PD = 1'b1;
        expect_outputs(1, 1, 0, "PD high, PGOOD and ISO_FB unknown");

        // every input order under reset
        PGOOD = 1'b1;
        expect_outputs(1, 1, 0, "PGOOD high");
        ISO_FB = 1'b1;
        expect_outputs(1, 1, 0, "ISO_FB high");
        PGOOD = 1'bx;
        expect_outputs(1, 1, 0, "PGOOD unknown again");
        ISO_FB = 1'bz;
        expect_outputs(1, 1, 0, "ISO_FB floating");
        PGOOD = 1'b0;
        expect_outputs(1, 1, 0, "PGOOD low");

        // ISO_FB low before PD falls, as the sequencer reads it once PD has
        // been high for the minimum time after power-up
        ISO_FB = 1'b0;
        expect_outputs(1, 1, 0, "ISO_FB low");

        // leaving reset before the rail is good
        PD = 1'b0;
        expect_outputs(0, 1, 0, "PD low, PGOOD low");
        ISO_FB = 1'b1;
        expect_outputs(0, 1, 0, "ctrl holding");
        PGOOD = 1'b1;
        expect_outputs(0, 0, 0, "released");
        ISO_FB = 1'b0;
        expect_outputs(0, 0, 1, "ready");

        // reset again from the ready state with unknown inputs
        PGOOD = 1'bx;
        ISO_FB = 1'bx;
        PD = 1'b1;
        expect_outputs(1, 1, 0, "PD high from ready, inputs unknown");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
