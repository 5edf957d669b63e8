Benches
=======

Every bench is a plain ngspice deck in ``benches/`` run by ``signoff`` at the
corners of its row. The macro benches share ``benches/macro.inc``: the macro is
fed from ``{vdd}`` through 1 ohm with 100 pF of chip decoupling, and the current
of its own VDD pin is sensed. The IADJ pins are tied for the supply band of
``{vdd}`` by ``benches/iadj.inc``, which holds one code per band.

The input waveforms of the macro benches are generated from an access schedule
(``benches/NAME.seq``) by ``python3 -m vicrep.stimulus``, which writes
``build/stimulus/NAME.spice``. Each digital input is a PWL source with 100 ps
edges through a ``sky130_fd_sc_hd__buf_2`` on its own bench supply, and each Q
pin drives a ``sky130_fd_sc_hd__buf_2`` input and 10 fF. Inputs change half a
period before the rising CLK edge that registers them. Every read bit is
sampled at 90% of its cycle and compared with the expected word, and the
correct bits are summed into ``correct_bits``. Where the schedule asks for it,
access time is measured from CLK at 50% of VDD to each Q bit that changes in a
read, at 50% of VDD, and the slowest is printed as ``access_ns``.

Each input pin's current is sensed by a 0 V source between its buffer and the
pin. In a schedule with a power-down, the current into every input pin is
averaged over the last quarter of the last power-down and the magnitudes are
summed into ``pins_ua``, and the correct bits of the first read after it are
printed as ``wake_bits``.

========== ===============================================================
Bench      Figures
========== ===============================================================
read       access_ns, correct_bits, wake_ns, rail_pct, wake_bits, and the
           unselected wordline peak, gated rail asleep and during the reads
checker    correct_bits, checkerboard and inverse on all 16 words
split      split_mv, path_a_ps, path_b_ps through the split netlist
offset     offset_mv, by bisection of the input split in one sample
rnm        rnm_mv, largest square of the read butterfly
retention  idd_ua, the VDD pin and every input pin, and correct_bits of the
           whole array with a different word at each address
power      power_uw, writes and reads alternating at 50 MHz
pathb      proposed_ps and stacked_ps, CLK to SAE with each replica driver
========== ===============================================================

Schedule format
---------------

One step a line, ``#`` starts a comment.

===================  =========================================================
Step                 Meaning
===================  =========================================================
``period T``         cycle time in ns for the cycles that follow
``write A DDDD``     write word A (0 to 15) with four hex digits of data
``read A DDDD``      read word A and expect the data
``read A DDDD extra`` read and measure, but leave out of ``correct_bits``
``idle``             one cycle with CEN high
``sleep T``          PD high for T ns, then low
``wake T``           wait T ns before the next cycle
``probe wordlines``  print the peak of every unselected wordline in each access
``probe access``     print the access time of the reads
===================  =========================================================

The macro starts with PD high, and PD falls at 2 ns, so a schedule starts with
a ``wake`` step before its first cycle.
