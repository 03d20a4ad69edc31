Kick across the drive node and ref_n held the core
==================================================

A kick device from the drive node into ref_n held the core at a false point at ss, 1.62 V and
-40 C: with the start node high, the drive node and ref_n sat within 30 mV of each other near
0.6 V, the sense device carried a fraction of its current, and IRING stayed near zero for 70 ns.
The kick joined the two nodes, so the sinks of the sense device acted as a diode and the core
found a second balance. The kick is now two devices that join no pair of core nodes: one drops
the drive node to vss, and one lifts ref_n from vdd as a follower that stops near the start
node's level.
