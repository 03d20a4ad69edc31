Core fell back after its kick
=============================

With a strong kick on the drive node and 5 uA in the resistor, the core overshot after the kick,
the sense device pulled the drive node to the rail and turned the follower off, and the core
fell back towards zero before a second kick started it again. settle_ns reached 75 to 89 ns at
the three sign-off corners. The ref_n line carried twenty buffer and diode units at L = 1 um,
about 0.3 pF, which the core's own current charged far more slowly than the sense node recovered
through the resistor, so the positive half of the loop lagged the negative half. The units are
now at L = 0.5 um with a quarter of the gate area, the resistor carries 8 uA, and the kick lifts
ref_n as well as dropping the drive node, which brings settle_ns to 25 to 30 ns at the three
sign-off corners.
