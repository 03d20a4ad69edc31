Ring core too slow once drawn
=============================

The first drawn ring core ran at 442 MHz at typical with the bench's code 8 currents (IRING 30 uA,
ITAIL 20 uA), against 812 MHz for its schematic with estimated wire loads. The drawn wiring puts 3
to 9 fF on each ring node, beside stage switches of 1.6 and 0.5 um whose own node capacitance is a
few femtofarads. Raising the starving current alone saturated near 740 MHz, because the switches
then limit. The ring was re-sized from the stage delay table with a 5 fF node load: stage switches
doubled to 3.2 and 1 um, starving devices about 2.5 times wider (F1 and S3 11 um, S1 and S2 16 um,
the D path 13.2 um, the NOR 23 um) and the mixer's weighted devices at 36 um. The re-drawn core runs
at 879 MHz at the same currents.
