Coarse ring table in the model
==============================

With the ring core's f(C) taken at eleven ratios (0.05, 0.1 and then every 0.1), the model's
largest Kvco at ff, 1.98 V, 85 C was 393 MHz/V against 295 MHz/V from the transistors, because
a straight line from C = 0.8 to 0.9 put the steep top of f(C) at 1.25 to 1.30 V. The first
version also left the first ratio at the deck's default of 0.5, so the table's C = 0.05 entry
repeated f(0.5). The model bench now takes 19 ratios every 0.05, each from twelve periods after
the first twelve, and the model gives 310.8 MHz/V there.
