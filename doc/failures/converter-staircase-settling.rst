Converter staircase settling at the top end
===========================================

With 40 ns staircase steps, the C(VIN) run at tt with ITAIL = 10 µA reported C falling by 0.0012 per 50 mV step from VIN = 1.6 to 1.8 V, although a DC sweep of the same netlist rises there.
Above about 1.5 V the VIN device is in triode and the VIN-side output carries only 0.3 µA, so the kick of each step through the pair's gate-drain capacitance decays with a time constant of about 30 ns, and the sample taken 2 ns before the step's end had not settled.
The testbench steps now last 80 ns, and the run is monotonic at every corner and current.
