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

Run ``make converter-cvin`` on 2026-12-25: C = IFAST / (IFAST + ISLOW) against VIN from 0 to
1.8 V, VREF at 0.9 V through 1 kOhm, VCTRL through 10 kOhm, ITAIL from a bench source, the outputs
into copies of the ring core's receiving diodes.

.. list-table::
   :header-rows: 1

   * - corner, ITAIL
     - C at 0.4 / 0.9 / 1.4 V
     - largest dC/dVIN (1/V)
     - worst saturation margin (mV)
     - VCTRL switch, worst from 0.4 to 1.4 V (kOhm)
   * - tt, 20 uA
     - 0.039 / 0.500 / 0.958
     - 1.105
     - 77
     - 2.70
   * - ss, 1.62 V, -40 C, 20 uA
     - 0.040 / 0.500 / 0.957
     - 1.065
     - 68
     - 8.52
   * - ff, 1.98 V, 85 C, 20 uA
     - 0.038 / 0.500 / 0.961
     - 1.167
     - 93
     - 1.80

The saturation margin is the worst over the native pair, the fold sources and the cascodes from
VIN = 0.4 to 1.4 V, so the input device of the review's finding R6 keeps its drain headroom at ss,
and the low-threshold VCTRL switch of finding M6 stays far below 20 kOhm. The curve is monotonic
from 0 to VDD at every corner, and IFAST + ISLOW stays within 1.3% of its value at VREF. The
steering width of the folded pair is about +-0.5 V at 20 uA, the plan's figure, but it follows ITAIL
times the degeneration resistor: at 10 uA the slope reaches 1.9 per volt, and at 40 uA C stops at
0.20 and 0.80 at the two test voltages. At the ff, 1.62 V crossing C(1.4 V) is only 0.89, because
the native input device leaves saturation. These are the review's finding M4, still open.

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
