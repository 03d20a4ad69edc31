Ring core power-down leakage
============================

The first ring core drew 1.0 uA with EN low at ff, 1.98 V, 85 C, against a budget of 150 nA. With
every starving line clamped fully on, the static state left about five pfet switches of
L = 0.15 um off with the full supply across them, and such a device leaks 57 nA per um there.
Longer switches (L = 0.18 um) cut the leakage to 6 nA but slowed the ring by a fifth. The pmos
starving lines are now clamped off instead, and an nfet clamp holds every stage output low, so the
fast switches see no voltage in power-down. The ring core now draws 1.5 nA there, with every node
driven.
