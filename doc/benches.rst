Benches
=======

Every bench is a plain ngspice deck in ``benches/`` run by ``signoff`` at the
corners of its row. The macro benches share ``benches/macro.inc``: the macro is
fed from ``{vdd}`` through 1 ohm with 100 pF of chip decoupling, and only the
current of its own VDD pin is measured. The IADJ pins are tied for the supply
band of ``{vdd}`` by ``benches/iadj.inc``.

The input waveforms of the macro benches are generated from an access schedule
(``benches/NAME.seq``) by ``python3 -m vicrep.stimulus``, which writes
``build/stimulus/NAME.spice``. Each digital input is a PWL source with 100 ps
edges through a ``sky130_fd_sc_hd__buf_2`` on its own bench supply, and each Q
pin drives a ``sky130_fd_sc_hd__buf_2`` input and 10 fF. Inputs change half a
period before the rising CLK edge that registers them. Every read bit is
sampled at 90% of its cycle and compared with the expected word, and the
correct bits are summed into ``correct_bits``. Access time is measured from
CLK at 50% of VDD to each Q bit that changes in a read, at 50% of VDD, and the
slowest is printed as ``access_ns``.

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
===================  =========================================================

The macro starts with PD high, and PD falls at 2 ns, so a schedule starts with
a ``wake`` step before its first cycle.
