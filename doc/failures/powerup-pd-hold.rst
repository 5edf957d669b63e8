A short PD hold after power-up could leave the sequencer locked
===============================================================

Symptom. A power-up run at ss_cold, with the whole macro on transistors and 24
mismatch samples, was reported in which VDD stepped from 0 to 1.62 V with PD
high and PD fell 3 ns later. Five samples never raised RDY, ISO stayed high,
and one of them still had RDY low and the in-flight latch set 25 ns after PD
fell. With PD held 20 ns every sample woke. No bench of the project powered
the macro up: each one starts from an operating point with VDD on and PD
high, and the sequencer bench holds ISO_FB low while the gated rail is down.

Cause. ISO_FB comes from an inverter of the control block on the gated rail.
In power-down both of its devices are off, so ISO_FB floats. After a fast
power-up it sits at about 0.6 V, neither a clean low nor a high for the
sequencer's gates, and it leaks low only slowly in the cold. The
in-flight latch powers up anywhere between half and full VDD and is cleared
only through ISO_FB low, never by PD. If the sequencer has not read ISO_FB
low by the time PD falls, the control block returns it high, the latch
closes set, the release latch is never set, and only a longer power-down
ends the lock-up.

Runs. The power-up bench (``benches/powerup.sp``) brings the supply source up
in 0.1 ns behind the bench's 1 ohm and 100 pF, with the bench supply of the
input buffers following it, and ``make powerup-holds`` on the circuits of
commit d512526 ran its rows with 24 samples each at ss_cold and fs_cold. In
every sample the latch powered up to 51 to 105% of VDD and cleared 0.49 to
1.92 ns (ss_cold) and 0.39 to 0.58 ns (fs_cold) after the source reached VDD,
while ISO_FB was still at 597 to 610 mV and 515 to 538 mV 5 ns after that.
With PD falling 5 ns after VDD every sample woke within 5.96 ns and read its
word. With PD falling 3 ns after VDD every sample at ss_cold woke in 5.50 to
5.87 ns and read its word. With PD falling 1 ns after VDD, 12 of the 24
samples at ss_cold (none at fs_cold) still had the latch set as PD fell. They
woke because ISO_FB went low while the control block's rail came up, which
cleared the latch after all, and all 48 samples woke within 5.75 ns and read
their word. After a 10 ns ramp the latch cleared within 1.09 ns (ss_cold) and
0.12 ns (fs_cold) of the source reaching VDD, and with PD 5 ns after that
every sample woke within 5.96 ns, read its word and had the latch clear.

The reported lock-up did not recur in the bench, which runs in ngspice's hsa
compatibility mode as the kit's own ngspice setup does. Plain ngspice runs of
copies of the deck without that mode (not kept) gave other outcomes for the
latch at the same ISO_FB level, a lock-up among them with the pin stepped
without its decoupling, which shows how little margin a floating ISO_FB
leaves.

Fix. No circuit was changed. The datasheet asks for PD high for at least 5 ns
after VDD has reached 1.62 V, more than twice the slowest clear seen, and the
power-up bench's rows hold the wake-up, the gated rail at RDY, the first read
and a clear latch as PD falls at that hold, at ss_cold and fs_cold with 8
samples each in sign-off. The 3 ns hold stays as a printed row. A circuit
that drives ISO_FB low while the gated rail is down would remove the
dependence on the hold, and was not attempted.
