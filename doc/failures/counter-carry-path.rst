Counter carry path at 250 MHz
=============================

The first test logic, with one 12-bit incrementer in the CKCNT domain, missed setup by 0.21 ns at 250 MHz in OpenSTA with the ss_n40C_1v60 Liberty and a 5% derate, before placement and wires.
The path ran from the low count bits through the whole carry chain and the clear multiplexer, and two of its gates drove six loads each.
The carry into the upper byte is now registered one CKCNT cycle early, from the low nibble reaching 14, so the longest path holds an 8-bit increment.
The same check then gave 0.86 ns of slack, for one more flip-flop.
