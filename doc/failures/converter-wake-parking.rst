Converter wake limited by its parked lines
==========================================

With every copy line parked at its off rail, the first gain-cell converter took 84 ns at tt, 1.8 V
and more than 100 ns at ss, 1.62 V, -40 C, code 0, to settle after EN rose. The pmos gate line of the
folds carries about 1.3 pF and had to slew down by 1.2 V on the stage current, and the gain
cell's cascode bias, fed by a single unit, took another 50 ns. The cascodes went, since their
gain in accuracy was under 0.01 of C, and every pmos that copies the stage current now sits on
a rail switched by EN. Their gate lines are parked at VSS instead, so they wake fully on and
settle from below. The converter now settles in 33.8 ns at tt, code 8, and in 53.9 ns at ss, code 8.
