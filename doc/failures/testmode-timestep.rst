Test-mode run stopped by its time step
======================================

The whole-circuit test-mode transient at tt stopped at 200 ns, where the first count window opens,
with "timestep too small" at the VREF source. With Gear's method it ran past that point but stopped
the same way at 899 ns, inside the second window. The deck now integrates with Gear's method, with
a 20 ps largest step and a 1e-12 S shunt at every node, and runs the whole sequence; its frequency
reference and its counts come from that same run. The cause inside the converter's native pair or
the d_cosim bridges was not found.
