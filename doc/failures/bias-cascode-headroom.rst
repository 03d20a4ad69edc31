No headroom for a self-biased output cascode at ss
==================================================

An output cascode biased by a resistor in the DAC reference branch needed 0.47 V across that
resistor at tt. At ss, 1.62 V and -40 C, where pfet_01v8 needs a VSG of 1.2 to 1.3 V, a hand
estimate from the sizing tables left the buffer nfet less than 0.1 V of drain, before any block
run. The cascode became a splitter whose gate is pulled to vss by en_n, so there is no cascode
bias line and the unit drains sit 0.3 V below VDD at ss.
