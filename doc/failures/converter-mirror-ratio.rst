Converter tail mirror ratio
===========================

In the first simulations of the converter's pair and tails, IFAST + ISLOW at VIN = VREF was 0.85
of ITAIL at tt and 0.79 at ss, 1.62 V, -40 C, against a limit of 10%. The W = 1 µm tails carried
less than half of the single W = 2 µm input diode at the same gate voltage, because the kit's
threshold shifts with width, and the diode's drain sat at its own gate voltage of 0.84 V while the
tails' drains sat near 0.3 V, where DIBL leaves the L = 0.5 µm devices less current. The input
diode is now two W = 1 µm units, and a cascode of two pair devices with their gates at VREF holds
the diode's drain at the pair's own source voltage. A cascode with its gate on the diode node was
tried first and left the sum at 1.098 at ff, 85 C with 10 µA, because it did not follow the pair's
threshold. The sum now stays between 0.93 and 1.07 of ITAIL from 0.4 to 1.4 V at tt, ss and ff.
