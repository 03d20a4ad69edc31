Converter testbench ringing on the flat staircase
=================================================

The first C(VIN) run at tt read (IFAST + ISLOW) / ITAIL alternating between 0.89 and 0.98 every
10 ns while VCTRL sat at 0 V, against a steady 0.937 in a run with a 50 ps step. The trapezoidal
integrator, allowed 2 ns steps between the staircase's edges, rang on a stiff node, and the sample
taken at the end of the first step was 4% high. The testbench now uses Gear integration with a
0.5 ns maximum step.
