Buffer current followed the supply
==================================

In the first threshold-referenced core, IRING at code 8 rose 10% from 1.62 to 1.98 V at tt,
although the core's own current moved only 1.3%. The buffer units, nfet_01v8_lvt at L = 1 um,
take the DAC line as their drain, and that line sits a pmos vsg below VDD, so their drain
voltage followed the supply and they gained about 10% of current over the range. A cascode now
holds the buffer drains near 0.25 V, its gate biased by a small copy of the sense device into a
long nfet diode, and the sinks of the sense device moved to L = 2 um. IRING now moves 1.5% at tt
and about 2% at ss and ff over the same range.
