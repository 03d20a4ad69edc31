Converter output clipping at the ends of the range
==================================================

Over 60 mismatch seeds at tt the converter's smaller output at the ends of the range, a fold
source less the pair current, was 0.81 uA with a sigma of 1.1 uA, and 19 seeds clipped to zero
inside 0.4 to 1.4 V. Both currents were about ITAIL and came from single w = 1, l = 0.5 units, so
their copy error was several times the difference. Each fold now has one unit more than the two
tails together, so an eighth of the stage current is left at full steering, and the fold, tail
and reference units are repeated instances of w = 3, l = 2 pfets and w = 1, l = 2 nfets. Over
30 seeds at tt, code 8, the smaller output never falls below 1.27 uA and C stays within 0.094 and
0.932 from 0.4 to 1.4 V.
