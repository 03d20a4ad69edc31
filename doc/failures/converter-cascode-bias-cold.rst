Converter fold cascode bias collapsing in the cold
==================================================

At ss, 1.62 V, -40 C with low resistors the fold cascodes' gate line sat at 0.11 V, its two sink
units were in triode by 32 mV and the fold units by 13 mV. The bias diode, a pfet_01v8 of w = 4 at
3 uA, needed 1.23 V of source-gate voltage in the cold. The diode and the cascodes are now
pfet_01v8_lvt, and the diode is w = 1, denser than the cascodes at their largest current, so the
fold units keep at least the resistor's drop, which is VREF times a ratio of two res_high_po. With
the shortest resistor that kept them saturated (110 um), the 30 mismatch seeds at tt, code 8 took
up to 23 mV from a fold unit and one seed ended 0.8 mV out of saturation, so the sizing script now
leaves them 20 mV and picks 130 um. The price is at ff, 1.62 V, where the input device at 1.4 V is
now 104 mV out of saturation instead of 84 mV, with C(1.4 V) still at least 0.863.
