Ring bias lines slow to wake
============================

The whole VCO took 131 ns from the EN edge to a settled period at ss, 1.62 V, -40 C, against the
100 ns of the start-up row. Each of the ring core's input diodes closes through a low-threshold
switch that opens it in power-down, and those switches were 0.42 um wide. Since the re-size, each
diode's gate line carries about 0.4 pF of starving and mixer gates, and at ss the switch's
resistance held that line's time constant near 20 ns. The diode switches are now
4.2 um and the translation switches 2.1 um, and the start-up at ss fell to 48 ns.
