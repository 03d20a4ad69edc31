Converter gain cell out of headroom at high ITAIL in the cold
=============================================================

With the threshold-referenced bias, ITAIL at ss, 1.62 V, -40 C reaches 40 uA at code 15 and 54 uA
with low resistors. There the converter's C(0.4 V) rose to 0.17 and 0.22 and the gain cell left
saturation by 23 to 40 mV. Each output mirror (pfet_01v8, two w = 4 units) needs 1.36 V of
source-gate voltage at 50 uA in the cold, which left the cell pair's drains at 0.28 V, while the
two w = 1 tail units needed about 0.23 V at 27 uA each and the 46 um lift raised the pair's sources
to 0.24 V. The tail and the ITAIL input units are now w = 8, and the lift is 30 um, the length that
gives the cell the most saturation margin at both ends of 5.5 to 55 uA. C(0.4 V) is now 0.119 at
ss, code 15, and 0.125 with low resistors at code 15, and the ITAIL pin stays between 0.54 and 0.77
V. Low-threshold output mirrors were tried first. They kept the cell saturated, but at ff, 85 C
they added 30 nA of power-down leakage, and their drain-induced barrier lowering lifted IFAST +
ISLOW to 1.18 times ITAIL at code 0 with high resistors.
