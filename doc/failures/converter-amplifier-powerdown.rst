Converter reference amplifier drawing current in power-down
===========================================================

After the pmos gate line of the stage current was parked at VSS, the converter drew 65 uA with
EN low in an operating point at tt. The amplifier's native input devices conduct at zero
gate-source voltage, so with its tail off the current ran from its pmos load through both inputs
into the parked gate line. The amplifier's load now sits on the switched pmos rail, which is open
while EN is low, and the converter draws 0.2 nA at tt and 0.5 nA at ff, 1.98 V, 85 C in an
operating point with EN low.
