Write extension fifteen times the flip time
===========================================

Symptom. With the replica launched ahead, the write wordline stayed up
2.25 ns at fs_cold while the cell flipped 130 to 150 ps after the wordline
rose (whole-macro read bench at fs_cold, copy of the run deck with the cell
nodes saved). At tt it stayed up 1.9 ns.

Cause. The extension was four inverters with 0.6 um devices and a NOR, sized
when the trip came late, and it reached WLOFF only through the run latch and
its NAND2, whose nfets are slow at fs_cold.

Fix. The extension is two minimum-length inverters, and its end pulls the
read-end node (now an AOI21) down directly, so a write ends through the same
two stages as a read. On a write copy of the split netlist at fs_cold the
cell flips 153 ps after the wordline's 50% rise and the wordline is down
(10%) 423 ps after it, 271 ps after the flip.
