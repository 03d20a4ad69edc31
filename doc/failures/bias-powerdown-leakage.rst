Power-down leakage of short PMOS devices
========================================

With EN low the schematic drew 38 nA at ff, 1.98 V and 85 C, against a budget of 30 nA for the
bias. A pfet_01v8 of L = 0.15 um leaks nA with the full supply across it (37 nA for the inverter
device that was off with BAND3 high), while at L = 0.35 um it leaks a few pA. Every PMOS of the
inverters, clamps and switches now has L = 0.35 um, and the power-down current at ff is 0.84 nA.
