Ring nodes loaded by the routing channel
========================================

The first extracted ring core ran at 200 MHz at tt with the bench currents, against 1054 MHz for
the schematic without wire loads. Removing every extracted capacitor gave back 0.97 ns, so the
devices were right and the wiring was not: the ring nodes carried 9 to 18 fF each. Every net ran
through one channel of 25 met2 tracks between the pmos and nmos rows, so each stub of a ring node
crossed about 11 um of tracks, and the ring tracks ran side by side at 0.2 um over most of the row.

Three changes brought the core to 442 MHz. Nets that stay in one row (stack nodes, bias lines, en,
the clamp line) run on tracks of their own row, and the channel keeps the ring nodes and the nets
that cross between the bias devices, seven tracks over the inner edges of the tap rings, with a
static or empty track between ring nodes that overlap. Each row holds its switches and clamps next
to the channel and its starving devices outside them, so a stage tile is only as wide as its
starving device, 7.26 um against 11.65 um. The tiles run mixer, nor, f1, s1, s2, s3, nand, with
the fast mixer half towards f1, which keeps n, s1 and s2 on short tracks and leaves s3 and d, which
cross the row, as the long ones. The ring nodes now carry 3.7 to 9.3 fF. The rest is the price of
one row of tiles with the mixer in it, so the ring has to be sized on the extracted core.
