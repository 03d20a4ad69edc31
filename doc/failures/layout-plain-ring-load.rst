Plain ring load drawn at the clamp's width
==========================================

LVS of itaro_ring_plain failed with xdloadn drawn at W = 0.42 um against 0.5 um. The d-input
load of the plain ring shared a diffusion with the n clamp, and an island has one width, the
clamp's. The load pair now has islands of its own beside the nand that drives d, which also keeps
the tile at the nor's place the same as the other stage tiles.
