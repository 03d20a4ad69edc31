Converter power-down current creep
==================================

With EN low at tt, the converter's power-down current read 17 nA averaged over 200 to 400 ns after
EN fell, and it was still falling as 1/t. With the tails off, the differential pair kept charging
its own sources in subthreshold and drew that charge through the ring core's diodes for
microseconds. Two pfets now park both sources at VDD while EN is low, so that the pair and the
degeneration resistor carry no current at all. The testbench also modelled the ring core's
receiving diodes as plain diodes, whose pins creep up to VDD in the same way, and now opens them and
pulls their gates to VSS as the ring core does. The reading is now 0.1 nA at tt and 0.25 nA at ff,
1.98 V, 85 C.
