Block runs
==========

These runs are not sign-off rows. Each is a make target that writes its table under
``build/blocks/``; the figures here were copied from the run named with each table. Every figure
comes from the schematic: transistor netlists with estimated wire loads, nothing drawn.

Ring core f(C)
--------------

Run ``make ring-fc`` on 2026-12-25 at commit d1fee0a, at typical, the ring core alone with bench currents at code 8
(IRING 30 uA, ITAIL 20 uA, C set by the split of ITAIL) and the output buffer's tap as its load.

.. list-table::
   :header-rows: 1

   * - C
     - NOR ring (MHz)
     - plain ring (MHz)
   * - 0.05
     - 723.9
     - 891.6
   * - 0.25
     - 765.5
     - 1151.8
   * - 0.50
     - 811.8
     - 1261.0
   * - 0.75
     - 855.8
     - 1343.4
   * - 0.95
     - 891.5
     - 1435.6

The NOR ring tunes over 167.6 MHz from C = 0.05 to 0.95, in steps of 8.3 to 12.1 MHz for every
0.05 of C, so the mixer interpolates over the whole range and the flat region of the review's
finding R1 is gone. Its period at C = 0.5 lies 1.6% below the mean of the periods at the two ends,
so C(VREF) = 0.5 sits close to the middle of the period range. The plain ring spans 544.1 MHz over
the same range, 3.2 times as much.

Converter C(VIN)
----------------

The converter's pair runs on its own stage current, VREF across a res_high_po held by an
amplifier, so its steering width is a ratio of two res_high_po and does not follow ITAIL. Each
fold carries one unit more than the tails, which leaves each side a floor of an eighth of the
stage current, and a weak-inversion gain cell splits ITAIL in the ratio of the two fold outputs.
C therefore keeps its range at every band code, from about 0.09 to 0.93 at ss and 0.15 to 0.85
at ff, while IFAST + ISLOW follows ITAIL.

Run ``make converter-cvin`` on 2026-12-25 at commit e66883f, from the schematic: C = IFAST /
(IFAST + ISLOW) from operating points every 10 mV of VCTRL from 0 V to VDD, then one transient
with a power-down, a wake, 50 mV steps at both ends of the range and the three TSEL settings.
VREF, VTLO and VTHI are driven through 1 kOhm and VCTRL through 10 kOhm, ITAIL comes from a bench
source, and the outputs feed copies of the ring core's receiving diodes with their switches,
clamps and gate loads. ITAIL is the bias block's code 8 current at each process corner (12.3,
20.3 and 30.6 uA at ss, tt and ff) times the band DAC's ratio of 0.544 at code 0 and 1.698 at
code 15. The run writes ``build/blocks/converter_cvin.txt``.

.. list-table::
   :header-rows: 1

   * - corner
     - code, ITAIL (uA)
     - C at 0.4 / 0.9 / 1.4 V
     - largest dC/dVIN (1/V)
     - smaller output's least current (uA)
     - wake (ns)
     - settling after 50 mV (ns)
   * - tt, 1.8 V, 27 C
     - 0, 11.0
     - 0.119 / 0.500 / 0.896
     - 0.934
     - 1.14
     - 30.8
     - 12.1
   * - tt, 1.8 V, 27 C
     - 8, 20.3
     - 0.128 / 0.500 / 0.887
     - 0.890
     - 2.26
     - 33.8
     - 9.3
   * - tt, 1.8 V, 27 C
     - 15, 34.5
     - 0.140 / 0.500 / 0.876
     - 0.839
     - 4.16
     - 36.6
     - 7.9
   * - ss, 1.62 V, -40 C, high passives
     - 0, 6.7
     - 0.089 / 0.500 / 0.934
     - 1.068
     - 0.43
     - 57.6
     - 15.8
   * - ss, 1.62 V, -40 C, high passives
     - 8, 12.3
     - 0.100 / 0.500 / 0.925
     - 1.009
     - 0.90
     - 53.9
     - 10.8
   * - ss, 1.62 V, -40 C, high passives
     - 15, 20.9
     - 0.115 / 0.500 / 0.912
     - 0.942
     - 1.76
     - 61.2
     - 8.3
   * - ff, 1.98 V, 85 C, low passives
     - 0, 16.6
     - 0.145 / 0.500 / 0.865
     - 0.837
     - 2.27
     - 34.1
     - 9.0
   * - ff, 1.98 V, 85 C, low passives
     - 8, 30.6
     - 0.155 / 0.500 / 0.856
     - 0.796
     - 4.39
     - 37.2
     - 7.4
   * - ff, 1.98 V, 85 C, low passives
     - 15, 52.0
     - 0.168 / 0.500 / 0.843
     - 0.748
     - 7.82
     - 40.8
     - 6.6
   * - ss, 1.98 V, -40 C, high passives
     - 0, 6.7
     - 0.107 / 0.500 / 0.915
     - 1.040
     - 0.58
     - 34.5
     - 10.2
   * - ss, 1.98 V, -40 C, high passives
     - 8, 12.3
     - 0.117 / 0.500 / 0.905
     - 0.989
     - 1.18
     - 31.8
     - 7.1
   * - ss, 1.98 V, -40 C, high passives
     - 15, 20.9
     - 0.128 / 0.500 / 0.895
     - 0.941
     - 2.20
     - 36.6
     - 5.6
   * - ff, 1.62 V, 85 C, low passives
     - 0, 16.6
     - 0.135 / 0.500 / 0.864
     - 0.847
     - 2.20
     - 28.2
     - 10.9
   * - ff, 1.62 V, 85 C, low passives
     - 8, 30.6
     - 0.146 / 0.500 / 0.853
     - 0.802
     - 4.26
     - 33.7
     - 9.0
   * - ff, 1.62 V, 85 C, low passives
     - 15, 52.0
     - 0.160 / 0.500 / 0.839
     - 0.748
     - 7.54
     - 40.6
     - 8.2
   * - ss, 1.62 V, -40 C, low passives
     - 0, 6.7
     - 0.093 / 0.500 / 0.927
     - 1.059
     - 0.47
     - 56.4
     - 14.0
   * - ss, 1.62 V, -40 C, low passives
     - 8, 12.3
     - 0.104 / 0.500 / 0.918
     - 1.001
     - 0.98
     - 52.6
     - 9.0
   * - ss, 1.62 V, -40 C, low passives
     - 15, 20.9
     - 0.119 / 0.500 / 0.905
     - 0.934
     - 1.90
     - 59.2
     - 7.1
   * - ff, 1.98 V, 85 C, high passives
     - 0, 16.6
     - 0.143 / 0.500 / 0.869
     - 0.844
     - 2.20
     - 46.7
     - 10.5
   * - ff, 1.98 V, 85 C, high passives
     - 8, 30.6
     - 0.153 / 0.500 / 0.859
     - 0.804
     - 4.26
     - 48.9
     - 8.9
   * - ff, 1.98 V, 85 C, high passives
     - 15, 52.0
     - 0.166 / 0.500 / 0.847
     - 0.755
     - 7.56
     - 50.0
     - 8.1

The same run takes ITAIL to 8 and 50 uA at each sign-off corner, the range that a reference
flatter over corners may give. At 8 uA it gives C(0.4 V) of 0.114, 0.092 and 0.137 at tt, ss
and ff, with dC/dVIN at most 1.052 per volt. At 50 uA it gives C(0.4 V) of 0.151 at tt and 0.167
at ff. At ss, 1.62 V the gain cell's pair leaves saturation above about 28 uA, under the output
mirrors' gate-source voltage, and at 50 uA C(0.4 V) is 0.209 and C takes 47.9 ns to settle.

The curve is monotonic from 0 V to VDD in every case. IFAST + ISLOW is 0.92 to 1.04 of ITAIL at
VREF and stays within 2.6% of that value from 0.4 to 1.4 V. The VCTRL switch is at most 8.96 kOhm
from 0.4 to 1.4 V at ss, 1.62 V, -40 C. With TSEL at 01, 10 and 11, C equals the curve at 0.4,
1.4 and 0.9 V within 0.01 in every case but ss at 50 uA. The power-down current, 200 to 400 ns
after EN falls, is 15.3 nA at ff, 1.98 V, 85 C at code 8 and at most 16.6 nA at that corner. The
running current, ITAIL included, is 128.4 uA at tt, code 8. Wake is counted from the EN edge until
both outputs stay within 2% of their level with VCTRL at VREF, and ITAIL takes 5 ns to reach its
value. Settling is the time after a 50 mV step from 0.45 to 0.40 V, 0.40 to 0.45 V, 1.35 to
1.40 V and 1.40 to 1.35 V until C stays within 2% of its settled value, the worst of the four.

The bench integrates with ngspice's default trapezoidal method. None of these runs nor the
mismatch runs below stopped on its time step, the TSEL events included, and the run at tt,
code 8 gives the same figures with Gear integration, within 0.1 ns in time and 0.1% in
current.

Run ``make converter-mismatch`` on 2026-12-25 at commit e66883f, from the schematic: the same
bench at tt, code 8 (20.3 uA) with the kit's mismatch models on, ngspice seeds 1 to 30. Two seeds
give different devices (C(0.9 V) of 0.504 and 0.534 for seeds 1 and 2) and a repeated seed gives
the same figures. The run writes ``build/blocks/converter_mismatch.txt``.

.. list-table::
   :header-rows: 1

   * - figure
     - nominal
     - mean
     - sigma
     - least
     - most
   * - C at 0.4 V
     - 0.128
     - 0.125
     - 0.018
     - 0.094
     - 0.173
   * - C at 0.9 V
     - 0.500
     - 0.500
     - 0.025
     - 0.456
     - 0.571
   * - C at 1.4 V
     - 0.887
     - 0.891
     - 0.019
     - 0.853
     - 0.932
   * - smaller output's least current (uA)
     - 2.26
     - 2.18
     - 0.42
     - 1.27
     - 3.16
   * - largest dC/dVIN (1/V)
     - 0.890
     - 0.909
     - 0.040
     - 0.830
     - 0.979
   * - settling after 50 mV (ns)
     - 9.3
     - 9.8
     - 2.5
     - 5.7
     - 15.6

Every seed is monotonic, and C stays within 0.094 and 0.932 from 0.4 to 1.4 V. The following
are not met yet. C(0.4 V) exceeds 0.15 at ff, where the pair's weak-inversion part of the width
grows with temperature (0.155 at code 8, 0.168 at code 15), and in one seed (0.173). Settling
after a 50 mV step exceeds 10 ns below about 15 uA of ITAIL (15.8 ns at ss, code 0) and in 10 of
the 30 seeds. The wake takes 52.6 to 61.2 ns at ss, 1.62 V, against 33.8 ns at tt. The seeds
spread C(VREF) with a sigma of 0.025; an estimate from the devices' matching puts most of it in
the gain cell and the output mirrors.

Band map
--------

Run ``make band-map`` on 2026-12-25 at commit d1fee0a: CKOUT frequency of the whole VCO at VCTRL = VREF for each of
the 16 codes, at the three sign-off corners and at the two supply crossings.

.. list-table::
   :header-rows: 1

   * - corner
     - code 0 (MHz)
     - code 8 (MHz)
     - code 15 (MHz)
     - code 15 over code 0
     - largest step, codes 6 to 10
     - largest step elsewhere
   * - tt, 1.80 V, 27 C
     - 601.5
     - 823.3
     - 1062.8
     - 1.77
     - 3.0%
     - 4.5%
   * - ss, 1.62 V, -40 C
     - 284.9
     - 432.9
     - 604.1
     - 2.12
     - 4.0%
     - 5.9%
   * - ff, 1.98 V, 85 C
     - 798.2
     - 1214.8
     - 1546.3
     - 1.94
     - 3.2%
     - 7.0%
   * - ss, 1.98 V, -40 C
     - 528.3
     - 686.8
     - 900.1
     - 1.70
     - 2.8%
     - 4.5%
   * - ff, 1.62 V, 85 C
     - 710.8
     - 976.2
     - 1192.7
     - 1.68
     - 2.7%
     - 4.7%

The plan budgets a spread of 2.5 at a fixed code over the three corners and a range of 3.0 over
the codes. At code 8 the spread is 1214.8 / 432.9 = 2.81, and the codes span only 1.7 to 2.1 in
frequency, although the DAC spans 3.09 in current, because the ring's frequency grows only about
as the square root of its current. Typical lands at code 7, 799.6 MHz, and every step there is
within the plan's 6% and 9%. At ss, 1.62 V even code 15 reaches only 604.1 MHz, so the function
and tuning rows cannot be met there; at ff, 1.98 V code 0 gives 798.2 MHz, just inside. At the
crossings the supply moves the frequency the other way from an ideal starved stage, whose frequency
falls as 1/VDD: at ss the frequency at code 8 rises from 432.9 MHz at 1.62 V to 686.8 MHz at
1.98 V, which points to the stage switches, not the starving devices, limiting the current at
1.62 V and -40 C. Both crossings therefore lie between the sign-off corners and stay within the
code range (ss at 1.98 V reaches 800 MHz between codes 12 and 13, ff at 1.62 V between codes 2
and 3). These results are the design review's finding D2, which stays open.

Band DAC
--------

Run ``make bias-dac`` on 2026-12-25: IRING and ITAIL of the bias block alone into copies of their
loads, for all 16 codes.

.. list-table::
   :header-rows: 1

   * - corner
     - IRING at code 8 (uA)
     - largest step, codes 6 to 10
     - largest step elsewhere
     - code 15 over code 0
     - IRING over ITAIL, spread over codes
   * - tt, 1.80 V, 27 C
     - 30.45
     - 5.78%
     - 8.69%
     - 3.091
     - 0.14%
   * - ss, 1.62 V, -40 C
     - 18.48
     - 5.80%
     - 8.77%
     - 3.106
     - 0.06%
   * - ff, 1.98 V, 85 C
     - 45.93
     - 5.79%
     - 8.74%
     - 3.084
     - 0.36%

The reference moves 2.48 times from ss to ff at a fixed code, against about 1.9 expected for a
weak-inversion beta multiplier. About 1.2 of that is the supply: IRING rises 28% from 1.62 to
1.98 V at ss, through short-channel effects in the L = 0.5 um mirrors.
