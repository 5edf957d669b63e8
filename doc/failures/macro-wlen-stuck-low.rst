Wordline enable stuck low in the macro
======================================

Symptom. In the first macro read at tt the macro woke, the registers switched,
and BUSY, PRE_N and WE followed the clock, but WLEN stayed near 0.07 V. No
wordline and no WLSUM rose, the dummy bitline never tripped, and the cycle flop
was never reset.

Cause. The predecoder buffered its enable through two inverters, and the
internal net between the second inverter and the NAND gates was named ``en``.
SPICE names are not case-sensitive, so that net was the port ``EN``. Each
predecoder's enable buffer was therefore an inverter pair closed on WLEN, a
latch that held WLEN at its start-up level. Three predecoders (two in the
decoder and one in the replica row) held it low with 3 um of nfet in all,
against ctrl's pull-up of two 2 um pfets in series, so WLEN never rose.

Fix. The internal net is now ``en_drv``. With that netlist the read bench at
tt reads 64 of 64 bits with an access time of 1.69 ns
(``signoff sim signoff/vicrep.toml read --corner tt``, before the bench took
in the power-down and wake-up). Internal nets of a leaf must not reuse a port
name in another case.
