No band code at ff, 1.98 V, -40 C
==================================

At ff, 1.98 V, -40 C the function bench picked code 0 at 894.8 MHz (CKDIV4 223.1 MHz), so no
code placed 800 MHz there and both function rows missed. The threshold-referenced bias gave 1.5
times more current at -40 C than at 85 C and the same current at 1.62 and 1.98 V, while the drawn
ring core needs about 1.7 times more current at 1.62 V than at 1.98 V for the same frequency and
is fastest at a fixed current when fast, cold and at the high supply. The old law therefore
spread 3.57 over the ring's own need at the five sign-off corners (bias current at code 8 over the
IRING that the ring needs for 800 MHz), against about 2.6 that sixteen codes can place.

The reference now blends the threshold current with the current of a beta multiplier, which
rises with temperature, and takes away the current of a low-threshold pmos diode and resistor
across the supply, so the dac line falls as the supply rises. Three attempts failed first.
Taking the supply current out of the threshold core's own diode collapsed the core at ff, 85 C
(0.2 uA), because its sinks follow that diode, so the blend is now formed at the buffer node. A
weak-inversion beta multiplier with 80 um devices had not started 300 ns after EN, so it runs in
moderate inversion with 2 um units. A regular-threshold supply diode with its copy on the dac
line left the copy in triode at 1.98 V and still spread 2.2 to 2.4; the low-threshold diode sits
near its zero-temperature point and its copy feeds the buffer node under the cascode.

With the band placed, ff, 1.98 V, -40 C still missed Kvco: code 2 of a dac scaled down for the
trial gave 799 MHz at VREF and 1629 MHz/V between 1.30 and 1.35 V. At ff the slow mixer half,
carrying a tenth of ITAIL near C = 0.9, can no longer hold Z against the fast half, and f(C)
climbs steeply. A splitter instance feeding 0.3 ITAIL into the slow half at every code mended
that; the floor is now a low-threshold copy of the supply sense, which gives about 0.3 ITAIL at
ff, 1.98 V and 0.05 ITAIL at ss, 1.62 V, where f(C) is flat at the top and the span above VREF
is tightest.

That first blend collapsed at fast transistors against high resistors; the note "Bias collapse at
fast transistors against high resistors" tells how it was refitted.
