Antenna repair on the kept REF_CLK net
======================================

In a trial with the reference gate placed in the middle of the die, global routing stopped with
ODB-0373: antenna repair could not add a diode to the 33 um REF_CLK wire that the dont_touch
protected. The net is now released after the repair that follows the clock tree, so later
repair may add a diode but no buffer, and the check of the routed database still requires the
port to drive the gate alone.
