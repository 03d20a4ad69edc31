Counter clock at the slow corner
================================

CKCNT constrained at 2.5 ns, where the count saturates, missed setup by 0.57 ns at the slow
Liberty corner (ss, 1.60 V, -40 C) on the upper count nibble. At that corner the VCO cannot
reach 400 MHz after the divider, so each corner is timed at the fastest CKCNT that it can
have: 2.5 ns at the fast corner and 4.0 ns at the slow one. The flow, which loads both corners
at once, repairs against 4.0 ns, because setup binds at the slow corner.
