Saturation flag in the counter path
===================================

The first saturating counter registered a flag at 4095 and gated the enable with it, ahead of an
8-bit increment of the upper count, and missed setup by 0.9 ns at 2.5 ns at the slow corner
(OpenSTA on the Yosys netlist, 5% derate). The stop is now folded into the enable flop, a third
stage after the synchroniser, and a second registered carry splits the count into three
nibbles, so the path holds one nibble increment.
