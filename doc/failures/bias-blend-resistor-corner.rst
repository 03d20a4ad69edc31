Bias collapse at fast transistors against high resistors
========================================================

With the first blend of threshold and ptat currents less a supply sense, the macro did not
oscillate at any band code at ff, 1.98 V, 85 C with high resistors and capacitors: IRING at code 8
was 0.57 uA against 17.90 uA with low resistors, and the function bench found no whole period.
The crossings run on that bias stopped there. At ff, 1.98 V, -40 C with high resistors IRING was
2.69 uA.

The threshold and ptat currents each fall as one over the resistance, by 0.70 from low to high
resistors. The supply sense is a small resistor under a pmos diode in strong inversion, whose
square law sets most of its current, so it fell only to 0.89. The blend gave the supply copy
0.77 of the other two at ff, 1.98 V, 85 C with low resistors, so the resistor corner took the rest.
The sizing script had checked the blend only where the passives follow the transistors.

The supply copy now holds at most four fifths of the other two at every corner and at the
crossings, which the sizing script checks. The blend was refitted against the ring's need for
800 MHz at the nine transistor corners, each with both resistor corners: 11 threshold units, a
ptat copy of 3.03 and a supply copy of 1.15. The fit spreads the bias over the need by 2.1 at the
five sign-off corners (1.43 before) and 3.0 with the crossings, so ss, 1.62 V lands near code 12
and the dac's 5.85% steps moved from codes 7 to 10 to codes 11 to 14.

Two other supply senses were tried in the same fit and not taken. A resistor-dominated sense, a
wide low-threshold pmos diode over a 160 um resistor, follows the resistor corner but moves too
little with the process, and gave a sign-off spread no better than 1.8 only with the supply copy
at 0.85 of the other two. A low-threshold pmos and nmos diode stack over a resistor spread 2.0 to
2.1 with a larger copy. Both would also have moved the floor of the slow mixer half, which
follows the present sense.
