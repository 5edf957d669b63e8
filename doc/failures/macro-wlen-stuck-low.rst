Wordline enable stays low in the macro
======================================

Symptom. In the first macro read at tt the macro woke (RDY rose within 8 ns
of PD falling), the registers switched, and BUSY, PRE_N and WE followed the
clock, but WLEN stayed near 0.07 V. No wordline and no WLSUM rose, the dummy
bitline never tripped, the cycle flop was never reset and every Q held its
power-up value, so 32 of the 64 read bits matched only by chance and no access
time could be measured.

Cause. Not found yet. In the ctrl netlist WLEN is the complement of
``pre_off_b`` (PRE_N inverted) gated by a read trip, which should rise with
PRE_N; the fault is either in ctrl's WLEN stage or in the load that the
decoder puts on WLEN. The probes were taken from a copy of the read deck with
the internal nets saved.

Fix. Open. The next step is ctrl alone with the decoder's WLEN load, then the
decoder's predecoder and replica-row inputs one at a time.
