Unknown logic after a power-up with no reset edge
=================================================

The test logic's registers are reset asynchronously on the falling edges of EN and TEST_EN and of
the signals derived from them. A power-up in Icarus that holds EN and TEST_EN low from time zero,
set at their declaration, gives no falling edge, so no register was reset. Forcing every output
low while EN or TEST_EN is low kept the outputs known only while both were low: once EN and then
TEST_EN rose, TSEL, COUNT, VALID and PHASE were unknown for the whole sequence, since the reset
synchroniser's output went from unknown to high with no falling edge to reset the sequencer. The
kit-cell netlist, whose reset flops are level-sensitive, was not affected. Writing the reset so
that an unknown reset also clears the flop is rejected by read_slang ("polarity of condition
doesn't match edge sensitivity").

The signal that gates the logic, EN and TEST_EN, is now formed in an always_comb block, which runs
once at time zero after every always_ff block has started. Its first value, low at such a
power-up, is then a falling edge that every reset flop sees, and the flops reset from time zero
as the kit's level-sensitive reset flops do. The reset run (logic_reset) holds a fifth copy of the
logic low from time zero with no falling edge, raises EN and TEST_EN and runs a whole short
sequence: 772 unknown output samples before the change, none after, with both VALID pulses seen.
The synthesised netlist is unchanged, 150 cells and 37 flip-flops.
