Band codes without room at three crossings
==========================================

Symptom. With the twenty-unit driver the band code 0111 holds the split window
with a step of room both ways at the five sign-off corners (4.3 to 11.8 mV,
trim bench on commit 5106a92), but not at three of the four crossings that
share a band's code. Its weaker neighbour 0011 gives 320.0 mV at ss with 1.98 V
and -20 C, 334.6 mV at ss with 1.74 V and -20 C and 303.5 mV at ff with 1.98 V
and -20 C, over the window's 300 mV (``signoff sim benches/crossings.toml trim
--corner CROSSING`` on commit 163ff2a's tree). ``make crossings`` on the
circuits of commit d512526 gave 319.8, 334.8 and 303.4 mV (the crossings
record).

Cause. One IADJ step moves the split by 43 to 57 mV at the crossings, and the
band's spread over process and temperature at one code takes most of the rest
of the window. The mid band shows it most plainly. Its weaker neighbour must
leave ss, 1.74 V, -20 C under 300 mV, which needs about 16.2 enabled units or
more (334.6 mV at 15 and 277.8 mV at 17), while the critical-point sweep's fs
point at 1.86 V and 85 C keeps the mean race only up to 17 units (193.5 mV at
17 against 186 mV for 10% of VDD, about 181 mV at 18). The code would have to
sit above its weaker neighbour by less than one cell-sized unit, so regrouping
the twenty units among the branches cannot hold both. The same runs put the
IADJ steps at ss_cold at 97, 92, 60 and 50 mV, within a factor of two, and at
tt and ff_hot at 2.3 and 2.5 times.

Open. The item stays pending. What is left: a branch step finer than one
cell-sized unit near the band codes, or a lead whose copies scale with their
originals across process (the critical-point sweep shows B - A at 1.98 V and
-20 C from 2.9 ps at fs to 12.7 ps at sf), which would narrow each band's
spread at one code.
