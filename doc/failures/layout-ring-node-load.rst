Ring nodes loaded by the routing channel
========================================

The first extracted ring core ran at 200 MHz at tt with the bench currents, against 1054 MHz for
the schematic without wire loads. Removing every extracted capacitor gave back 0.97 ns, so the
devices were right and the wiring was not: the ring nodes carried 9 to 18 fF each. Every net ran
through one channel of 25 met2 tracks between the pmos and nmos rows, so each stub of a ring node
crossed about 11 um of tracks, and the ring tracks ran side by side at 0.2 um over most of the row.
Nets that touch only one row (stack nodes, bias lines, en) now run on tracks over their own row,
the channel holds the ring nodes and the crossing nets of the bias devices in seven tracks over the
inner edges of the tap rings, ring nodes that overlap get a static or empty track between them, and
narrower gaps and a new tile order shorten the row by 16%. The ring nodes now carry 4.3 to 11.3 fF
and the core runs at 358 MHz. The rest is the price of one row of tiles with the mixer in it: the
ring has to be sized on the extracted core.
