Averaging the supply current with a running reference
=====================================================

With REF_CLK toggling at 100 MHz during power-down, a mean taken after ``linearize`` at 1 ns
steps samples the current between the clock edges and misses the charge drawn at each edge.
The bench now takes ``meas avg`` over ten whole REF_CLK periods at a 0.5 ns step. Steps of
0.05, 0.5 and 1 ns agree within 0.2%, while 0.2 ns reads about 4 nA high; 0.5 ns runs in 3
minutes against 10.5 at 0.05 ns.
