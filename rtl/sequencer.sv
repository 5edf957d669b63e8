module sequencer (
    input  logic PD,
    input  logic PGOOD,
    input  logic ISO_FB,
    output logic SLEEP,
    output logic ISO,
    output logic RDY
);

    logic released;
    logic in_flight;
    logic release_level;

    // ISO low sent to ctrl and not yet returned on ISO_FB
    // A PD pulse in that window finds ISO_FB still high from before the pulse,
    // and that stale high must not release the macro. Only ISO_FB low clears
    // the latch. ctrl's output floats while the gated rail is down, and after
    // a fast power-up it sits near 0.6 V and leaks low slowly, so a latch that
    // powers up set clears only once these gates read ISO_FB low. PD must stay
    // high for a while after VDD is up for that.
    always_latch begin
        if (~ISO | ~ISO_FB)
            in_flight = ISO_FB & (~ISO | in_flight);
    end

    // ISO stays high until ctrl has returned it, so RDY never rises on a
    // stale ISO_FB low: ctrl does not drive it while the gated rail is down,
    // and a PD pulse shorter than the ISO round trip has not reached ctrl when
    // PD falls.
    assign release_level = PGOOD & ISO_FB & ~in_flight;

    // release latch, cleared by PD and set by the release level
    // In both latches the input that closes the gate cannot move the data
    // while the stored value holds, so no gate races its own data.
    always_latch begin
        if (PD | release_level)
            released = ~PD & (release_level | released);
    end

    assign SLEEP = PD;
    assign ISO   = PD | ~released;
    assign RDY   = ~PD & released & ~ISO_FB;

endmodule
