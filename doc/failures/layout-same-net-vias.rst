Overlapping vias of one net
===========================

The first drawn core failed both DRC decks with vias longer than 0.15 um, vias closer than
0.17 um and met1 closer than 0.14 um in the power-down logic. A pmos and an nmos device of one
inverter put their stubs of the same net (en, enb, end) a fraction of a via pitch apart, and each
stub drew its own via and pad on the track. Stubs of one net closer than 0.6 um now share one via
under a met1 pad across them.
