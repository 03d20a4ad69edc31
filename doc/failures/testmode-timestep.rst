Test-mode run stopped by its time step
======================================

The whole-circuit test-mode transient at tt once stopped at 200 ns, where the first count window
opens, with "timestep too small" at the VREF source. With Gear's method it ran past that point but
stopped the same way at 899 ns, inside the second window. The deck then integrated with Gear's
method, a 20 ps largest step and a 1e-12 S shunt at every node.

The stall did not come back with the default trapezoidal method and a 20 ps largest step: the
whole 1260 ns sequence ran at tt on the first converter (schematic, commit b748c99) and on the
converter whose stage current comes from VREF over a resistor (commit e66883f). The converter's
own bench, which switches TSEL, also runs with the default method. The deck therefore carries
neither Gear's method nor the shunt. The cause of the first stall was not found; no run made
here repeats it.
