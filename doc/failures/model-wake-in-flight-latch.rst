Model bench's wake deck left the sequencer's latch to the operating point
=========================================================================

Symptom. In the clean-clone CI run of commit a4f79fa the model bench failed
at fs_cold: the wake deck's t_rdy measure found no RDY edge in its 8 ns, so
the model_access row had no figure there. ISO stayed at 1.57 V after PGOOD
rose at 5.20 ns. The same deck with the cycle flop's new reset pull-up taken
out of the netlist woke as before (ISO falling at 6.11 ns, RDY at 6.61 ns).

Cause. The sequencer releases ISO only while its in-flight latch is clear,
and that latch is open only while ISO or ISO_FB is low. In the macro the
control block sits on the gated rail, which is collapsed in power-down, so
ISO_FB is no longer driven high there and leaks low, which clears the latch
before a wake. The wake deck held
the periphery's rail at VDD from the start, so ISO_FB was high from the
operating point with ISO high, the latch never opened, and its state was
whatever the operating point gave. The pull-up moved the operating point
enough to set it at fs_cold. In the macro PD is high while VDD ramps and the
rail stays collapsed, but ISO_FB floats there, so the latch clears only once
PD has been high long enough after power-up (the failure note on the power-up
PD hold).

Fix. The deck's rail is collapsed at the start and ramps to VDD from 1.5 to
2.5 ns, before PGOOD rises. At fs_cold the deck then gives ISO falling at
6.110 ns, RDY at 6.601 ns and 1397.7 ps from PGOOD to RDY, against 1401.6 ps
with the rail held at VDD and no pull-up (ngspice on the CI run's deck, one
thread, with and without each change).
