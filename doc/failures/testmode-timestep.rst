Test-mode run stopped by its time step
======================================

The whole-circuit test-mode transient at tt stopped at 200 ns, where the first count window opens,
with "timestep too small" at the VREF source. Trapezoidal integration could not settle the step
that the first CKCNT edges and the d_cosim bridges bring. The test-mode deck now integrates with
Gear's method, and its frequency reference and its counts come from that same run.
