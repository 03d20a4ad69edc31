Port buffer on REF_CLK
======================

With the REF_CLK clock created on the output of the gate that stops it, the port itself is no
longer a clock, and the stock flow's port buffering put a buf cell between the pin and the gate.
That buffer toggles at 100 MHz while the macro is off, about 1 uA at ff, 1.98 V, 85 C.
The floorplan hook now marks the net ``ref_clk`` dont_touch, and the flow's own check of the
routed database fails the build unless the port drives the AND gate alone (antenna diodes
allowed). A run without the hook reproduced the buffer, and the check rejected it.
