Plain ring load across the nand's en junction
=============================================

With the nand moved from the end of the row to the middle, the layout script reported the
channel tracks of d and en overlapping in itaro_ring_plain, and LVS then found d shorted to en.
In the plain ring d runs from the nand to the nor's load pair, which was still drawn at the end
of the row, so it crossed the short piece of track where the nand's nmos en gate joins the pmos
en line. The load pair is now drawn just left of the nand, so d stays as short as it is in the
nor ring and ends before that junction.
