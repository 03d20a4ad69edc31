Model header written by several threads
=======================================

Outside signoff, each run writes its corner's model header beside itself, and the model bench
runs the band search, the bias currents and the bias start-up deck in three threads at once. In
one of the three corners of a ``make model-records`` run the band search stopped with "unknown
subckt" on a device inside a kit cell, as if the kit's models were missing, while the header on
disk was whole. Every thread rewrote the header, so one could truncate it while another's
ngspice read it. The header is now written to a file of the writing thread's own and moved into place whole. Signoff
gives each run its header itself, so CI never took this path.
