Model header written by several threads
=======================================

Outside signoff, each run writes its corner's model header beside itself, and the model bench
runs the band search, the bias currents and the bias start-up deck in three threads at once. In
one of the three corners of a ``make model-records`` run, one thread truncated the header while
another's ngspice read it, and the band search stopped with "unknown subckt" on a kit cell. The
header is now written to a file of the writing thread's own and moved into place whole. Signoff
gives each run its header itself, so CI never took this path.
