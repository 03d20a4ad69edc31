Converter steering width over band codes
========================================

At ff, 1.98 V, 85 C and band code 0 the folded converter drove C to 0.97 at VIN = 1.4 V, where
the ring's f(C) is steep, and Kvco reached 526.8 MHz/V. Its pair ran on ITAIL through a fixed
degeneration resistor, so the steering width followed ITAIL, which the band DAC scales by 3.1
from code 0 to code 15 and the reference moves over corners. The pair now runs on its own stage
current, VREF across a res_high_po held by an amplifier, so the width is a ratio of two
res_high_po and no longer depends on ITAIL. A weak-inversion gain cell then splits ITAIL in the
ratio of the stage's two outputs, so IFAST + ISLOW still follows the band code. Over ITAIL from
6.7 to 52 uA the largest dC/dVIN stays between 0.75 and 1.07 per volt at the three corners.
