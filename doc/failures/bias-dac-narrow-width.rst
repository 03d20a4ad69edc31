Band steps bent by the narrow-width effect
==========================================

A pfet_01v8 of L = 0.5 um carries up to 2.8 times more current per um at W = 0.42 um than at
16 um, so separate ring and tail units below 1 uA could not be drawn at all. The units now carry
ring and tail current together, and every DAC device is made of fingers between 1.3 and 3.4 um.
With widths chosen at tt alone, the first step of each segment still reached 8.93% at ss, just
under its 9% limit, while the same step was 8.3% at ff. The finger shift differs between corners
and grows at ss, where the reference current is about 60% of typical. The sizing script now
widens each unit until its step reaches 8.8% (5.85% in the centre) at its worst corner, using
finger tables taken at each corner's own reference current.
