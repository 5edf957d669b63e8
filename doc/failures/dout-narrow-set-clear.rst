Narrow set and clear stages in the output latch
===============================================

Symptom. With the set and clear pfets of dout cut from 2.5 um to 1 um (L
0.25 um kept), the power bench at tt read 39 of 48 bits
(``signoff sim signoff/vicrep.toml power --corner tt``). Nine bits of the
first read stayed high where the word held zeros. The later reads were
correct.

Cause. No run separated it. The clear node rises through two 1 um pfets in
series at L 0.25 um and must pull Q low while OUT is low, and that window
closes when SAE falls at the end of the cycle. The likely cause is that the
narrow stage did not finish within the window in the first read. Note that
the power deck then capped the step at 1 ns, which gave false reads elsewhere
on this circuit (see the failure note on the coarse time step), so the lost
bits may come from the step. The change was not run again with a 100 ps cap.

Fix. The set and clear pfets stay at 2.5 um. Narrowing the Q driver pfet from
4 um to 2 um alone gave back 0.5 uW (315.3 to 314.7 uW in the same bench), so
it was not kept either.
