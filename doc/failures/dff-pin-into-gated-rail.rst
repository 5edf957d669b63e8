Input pins feeding the collapsed gated rail
===========================================

Symptom. In power-down the gated rail did not collapse. In the CI run of
commit 8a5223c the rail sat at 432 to 856 mV when PD fell (``rail_asleep_mv``
in the read bench), and retention at ff_hot with every input pin counted was
1056 uA against the specification's 2 uA.

Cause. The input register took D through a transmission gate. With VVDD held
at 0 V by the clamp, the gate of its pfet sat at the collapsed rail, so the
pfet was on for any pin held high and the pin fed VVDD through the pfet's
drain and well. The characterisation deck ``benches/dff_char.sp`` at ff_hot,
run on that schematic with one flop on its own header and SLEEP high, drew
500 uA into its D pin and left the rail at 257 mV against the clamp.

Fix. The master now starts with a clocked inverter, so D and CLK reach gates
only and no pin touches a drain or source in the gated domain. The same deck
at ff_hot on the new schematic draws less than 1 pA into the D pin, and the
rail stays below 1 uV (``signoff sim benches/dff_char.toml dff_char --corner
ff_hot``).
