Converter power-down current creep
==================================

With EN low at tt, the first converter's power-down current read 17 nA averaged over 200 to 400 ns
after EN fell, and it was still falling as 1/t. With the tails off, the differential pair kept
charging its own sources in subthreshold and drew that charge through the receiving diodes for
microseconds. The pair's sources are now parked at a rail while EN is low (VDD in the first design,
VSS in the folded one), so that the pair and the degeneration resistor carry no current at all. The
testbench also modelled the ring core's receiving diodes as plain diodes, whose pins creep in the
same way, and now opens them and clamps their gates as the ring core does. The folded design reads
2.3 nA at tt and 2.8 nA at ff, 1.98 V, 85 C.
