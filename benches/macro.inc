* macro under test, fed from {vdd} through 1 ohm with 100 pF of chip decoupling
vsup vsup 0 {vdd}
.include benches/macro_pin.inc
