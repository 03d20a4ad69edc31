Converter wake with one half on its floor
=========================================

With VCTRL at 0.4 V the macro woke in 125.7 ns at ss, 1.62 V, -40 C (code 13), against 100 ns,
and in 82.6 ns at ff, 1.98 V, -40 C (code 3); at tt, 1.62 V, -40 C (code 8) it took 102.2 ns with
VCTRL at 0.4 V and 79.0 ns at 1.4 V. At VIN = 0.4 V the pair steers nearly all of its tails into
the VREF side, so the fold of the fast half passes only its floor, an eighth of the stage current,
to `gain_fast`. That node is parked at VSS in power-down and carries the gates of the 20 um diode
and the 27 um gain device, and the floor alone took about 90 ns to lift it, at ss: 0.03 V 30 ns
after the EN edge, 0.40 V at 60 ns, 0.82 V at 100 ns. Until then the gain cell could not pull
`mirror_fast` down from VDD, so IFAST stayed near zero and the ring ran on its slow loop alone. The
pair's tails and the folds woke within the same 10 ns, so the tails took their share before the
folds had charged anything. At VCTRL = VREF each half carries half the stage current and wakes
in time; at 1.4 V the slow half is the one on its floor.

The tails' gates now reach the stage reference line through a res_high_po of 250 um (118 kOhm),
and are parked at VSS with the other lines. At a wake the tails come up after the folds, whose
whole current charges both gain nodes first; the pair then steers, and the half on its floor
starts near its level. The resistor carries no current, so the tails copy the reference as
before. Three lengths were tried in runs of the whole VCO from power-down (ring core extracted,
other blocks schematic, outside signoff), with VCTRL at 0.4 V:

- 100 um: 120.0 ns at ss, -40 C, the tails still up before the folds had charged `gain_fast`.
- 200 um: 54.4 ns at ss, -40 C, but 76.6 ns at ff, 1.98 V, -40 C.
- 300 um: 46.6 ns at ff, -40 C, but 67.2 ns at ss, -40 C, where the longer delay lifts both gain
  nodes to 1.04 V and the half on its floor then falls slowly to its level.
- 250 um: 50.3 ns at ss, -40 C, 60.0 ns at ff, -40 C, 45.3 ns at tt, 1.62 V, -40 C, and 43.3 ns
  there with VCTRL at 1.4 V.

The start-up row now takes the worst wake over VCTRL at 0.4, 0.9 and 1.4 V at every corner.
