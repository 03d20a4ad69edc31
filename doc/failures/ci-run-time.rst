Whole run of signoff past two hours
===================================

The CI run after the bias refit did not finish within two hours: its itaro spec check alone took
7003 s on eight cores (run S10), and a run past two hours does not land. Every bench of the whole
VCO simulated each transistor of the netlist that signoff gives as its own instance: the
extracted ring core writes each finger of a matched device as a separate transistor and keeps
36 shorted dummies, and the bias and converter repeat their unit devices, so a deck of the whole
VCO held about 700 transistors, of which 531 in the analog blocks. The simulator's time per
iteration follows the count of instances.

The benches written in Python now fold that netlist before they simulate it (`fold` in the
project's simulation module, tested by the fold tests): copies of one kit transistor with the
same nets, sizes and junctions become one instance with `m`, the simulator's multiplier, and
`mult`, the kit's mismatch scale for that many units; a transistor whose four terminals share one
net carries no current and no charge and is left out. The analog blocks go from 531 to 338
transistors; the circuit and the extracted capacitance are unchanged.

Measured here, not in a signoff run: a 30 ns transient of the whole VCO at tt, code 5, ring core
extracted, took 32.6 s of analysis before and 11.7 s after, with the same mean frequency, 795.541
MHz, to the last printed digit. The tuning bench at tt through `signoff sim` (ring core
extracted) gave 722.27 and 864.66 MHz and 165.42 MHz/V against run S10's 722.3, 864.6 and
166.5; the Kvco moves by 1.1 MHz/V, a change of 0.05 MHz in one 50 mV step, 0.007% of f, from
the changed order of the simulator's sums. The deck benches (bias start-up, power-down) and the
ring core's own configuration still simulate the netlist as signoff gives it.
