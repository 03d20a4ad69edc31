Converter fold and plain tails
==============================

The first folded converter had plain W = 1 µm tails, and their total current rose by about 6% from VIN = 0.4 V to 1.4 V at tt, because the tails' drains follow the pair's sources and the L = 0.5 µm nfet gains about 10% of current per volt of drain voltage.
The fold sources must exceed the largest tail current, or the VIN device leaves saturation at 1.4 V (seen at tt with 10 µA), and sources sized for that left IFAST at 6 to 10% of the sum at 0.4 V.
Each tail and the fold reference now have the same VREF cascode as the input diode, so the sum of the outputs varies by 1.3% over the steering and the two ends of C are within 0.005 of each other at 20 µA.
