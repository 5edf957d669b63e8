Coarse time step gave false reads in the checkerboard and retention runs
========================================================================

Symptom. In the clean-clone CI run of commit d21bf78 the checkerboard at tt
read back 499 of 512 bits and the retention bench at ff_hot 128 of 256. In the
checkerboard both reads of word 10 came back mostly ones (7 and 6 bits wrong).
In the retention bench every word came back with exactly 8 of 16 bits right,
as if Q had not moved after the wake-up. The read bench, which caps the step
at 100 ps, read 64 of 64 bits at all five corners in the same run.

Cause. The checkerboard, power and retention decks had been moved to a 1 ns
step cap on the circuit before the self-timing rework, where the figures they
judge moved by 0.2% with the cap. After the rework the read is a race decided
within a few tens of picoseconds (the replica launch leads the real row, and
the split at SAE moves 4 to 5 mV a picosecond), and with steps that can grow
to 1 ns the solver places those edges wrongly. Two short decks with a 100 ps
cap, on the same commit, read correctly: words 8 to 11 written and read at a
10 ns period at tt (64 of 64 bits, including the read of word 10 after word 9),
and three words written, held in power-down with every pin high and read back
at ff_hot (48 of 48 bits).

Fix. Every macro deck caps the step at 100 ps again. With that cap the
checkerboard at tt read 512 of 512 bits and retention at ff_hot 256 of 256, in
single runs before the next CI run and again in the CI run of commit c8474b0.
