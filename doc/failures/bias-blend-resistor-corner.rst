Bias collapse at fast transistors against high resistors
========================================================

With the first blend of threshold and ptat currents less a supply sense, the macro did not
oscillate at any band code at ff, 1.98 V, 85 C with high resistors and capacitors: the crossings
run on that bias stopped there, where the function bench found no whole period. Runs of the bias
alone at code 8, each line into the input that it feeds as in the bias dac bench, gave IRING of
0.57 uA there against 17.90 uA with low resistors, and 2.69 uA at ff, 1.98 V, -40 C with high
resistors.

The threshold and ptat currents each fall as one over the resistance, by 0.70 from low to high
resistors in the same runs. The supply sense is a small resistor under a pmos diode in strong inversion, whose
square law sets most of its current, so it fell only to 0.89. The blend gave the supply copy
0.77 of the other two at ff, 1.98 V, 85 C with low resistors, so the resistor corner took the rest.
The sizing script had checked the blend only where the passives follow the transistors.

The supply copy now holds at most four fifths of the other two at every corner and at the
crossings, which the sizing script checks. The blend was refitted against the ring's need for
800 MHz at the nine transistor corners (the band law's tables), with the three currents taken
from runs of the bias at each of them with both resistor corners: 11 threshold units, a ptat
copy of 3.03 and a supply copy of 1.15. A smaller supply copy follows the supply less, so the
bias now spreads over the ring's need by about twice as much at the five sign-off corners, and
the best codes run from 3 at ff, -40 C to 13 at ss, -40 C in run S10.

A first refit kept the dac's 5.85% fine steps, moved to codes 11 to 14. Ss, 1.62 V, -40 C then
took code 12 at 789.7 MHz, and its span above VREF, 34.3 MHz, ended at 823.97 MHz against 824.
The fine steps are now 4.6%, and that corner takes code 13 at 796.3 MHz with its top at
829.8 MHz; codes 0 to 10 are unchanged.

Two other supply senses went through the same fit and were not taken: a resistor-dominated sense
(a wide low-threshold pmos diode over a 160 um resistor) and a low-threshold pmos and nmos diode
stack over a resistor. Both follow the resistor corner more closely but move less with the
process, so each needed a larger share of the sum for the same spread, and both would have moved
the floor of the slow mixer half, which follows the present sense.
