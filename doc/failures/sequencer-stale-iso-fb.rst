RDY rose on a stale ISO_FB after a short PD pulse
=================================================

Symptom. The sequencer bench, run on the sequencer of commit
f3dcad5, counted 190 failures in 2,954 checks. With the macro ready and PGOOD
held high, a PD pulse shorter than the ISO round trip through ctrl (the bench
delays ISO_FB by 0.3 and 2 ns) gave a runt on RDY: RDY rose as soon as PD fell,
fell when ISO_FB came back high, and rose again one round trip later. The same
runt came after every wake in which ISO_FB was still low when PGOOD rose, as
with ISO_FB 5 and 40 ns late, and in the bench's random walk at each feedback
delay.

Cause. RDY was the release latch AND NOT ISO_FB. ctrl sits on the gated rail
and stops driving ISO_FB high while the rail is down (the bench holds it low
then), and after a PD pulse shorter
than the round trip ISO_FB is still low from before the pulse. In both cases
the low ISO_FB did not yet show the ISO high that PD had raised, so a CLK edge
in the runt could start an access that the late ISO then clamped, the failing
case of design review row M2.

A first fix, setting the release latch only while ISO_FB is high as well as
PGOOD, left 8 failures: a PD pulse while RDY waited for ISO_FB to fall found
ISO_FB still high from before the pulse and released on it.

Fix. The release latch is set by PGOOD high, ISO_FB high and a second latch
low. The second latch holds while ISO low is on its way to ctrl: it is set
while ISO is low and ISO_FB high and cleared by ISO_FB low. ISO therefore stays
high until ctrl has returned it, and RDY rises only on the ISO_FB fall that
answers this release. With the fix the bench counted no failure in 2,798
checks, on the RTL and on the synthesised netlist. A normal wake is unchanged:
ISO_FB is high with the rail long before PGOOD rises. Each latch's data input
keeps its stored value through a hold term while its gate closes, in the
netlist as in the RTL.
