Replica lead of light inverters did not track across supply bands
=================================================================

Symptom. With the bitcell-like replica driver, the lead of eight minimum
inverters gave a split of 340 to 376 mV at tt for codes 3 to 15, so the mid
band had no code under 300 mV. Weakening the pfets of those eight stages
brought tt to 258 mV at code 7, but at ss_cold the split fell to 99 mV at
code 1 and 352 mV at code 0, so the low band lost its code.

Cause. Minimum inverters with a fanout of one slow down more from tt to
ss_cold than the loaded gates of the fixed part of path B (g1, g2, the trip
inverter and the SAE stage), so the lead grew by more than the path it stands
for. Weaker pfets only moved the lead toward the pfet corner.

Fix. The lead is four stages with longer devices on both the pfet and the
nfet, like the driver's g1 and g2 (0.235 um, set on the split netlist with the
full WLOFF load). Runs: ``signoff sim signoff/vicrep.toml split --corner tt
--samples 0`` and ``--corner ss_cold``, each repeated on a copy of the run deck
with the band's code changed.
