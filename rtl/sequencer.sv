module sequencer (
    input  logic PD,
    input  logic PGOOD,
    input  logic ISO_FB,
    output logic SLEEP,
    output logic ISO,
    output logic RDY
);

    logic released;

    // release latch, cleared by PD and set by the PGOOD level
    // The data input holds the stored 1 while PGOOD falls with PD low, so the
    // closing gate never races its own data.
    always_latch begin
        if (PD | PGOOD)
            released = ~PD & (PGOOD | released);
    end

    assign SLEEP = PD;
    assign ISO   = PD | ~released;
    assign RDY   = ~PD & released & ~ISO_FB;

endmodule
