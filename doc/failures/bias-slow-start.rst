Slow start at ss
================

At ss, 1.62 V and -40 C settle_ns was 210 ns once the false stable point was gone, against a
limit of 50 ns. Three paths were slow at that corner. The start node charged from a 1.4 uA pull-up
into the drain of a large cut device, the loop_p line carried L = 1 um mirror devices, and the
switches of the unit-gate tree run close to threshold for levels between 0.7 and 1.2 V. The cut
device is now a 3 um nfet_01v8_lvt under a 5 uA pull-up, the loop mirror has L = 0.5 um, and the
nfet half of each tree switch is an nfet_01v8_lvt, which brings settle_ns at ss to 27 ns.
