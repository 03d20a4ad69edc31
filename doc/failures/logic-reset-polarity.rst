Unknown outputs before the first reset edge
===========================================

In Icarus a flip-flop with an asynchronous reset on the falling edge of EN and TEST_EN stays
unknown when both start low with no falling edge, so the outputs were unknown at the start of
every run. Writing the reset so that an unknown reset also clears the flop is rejected by
read_slang ("polarity of condition doesn't match edge sensitivity"). Every output is instead
forced low while EN or TEST_EN is low, which is also the required output in power-down. A run
that raises EN and TEST_EN with no earlier falling edge is still unknown inside, so every bench
starts both pins unknown and drives them low first.
