Block runs
==========

These runs are not sign-off rows. Each is a make target that writes its table under
``build/``; the figures here were copied from the run named with each table, which also says
whether they come from the schematic or from the drawn ring core's extracted layout.

Ring core f(C)
--------------

Run ``make ring-fc`` on 2026-12-25 at commit 3e4ac81, at typical, from the extracted layout of
both drawn rings: the ring core alone with bench currents (IRING 30 uA, ITAIL 20 uA, C set by the
split of ITAIL), EN through a kit buffer and the output buffer's tap as its load. Each figure is
the mean of the last eight periods of a 90 ns run, which agree with the eight before them within
0.1%.

.. list-table::
   :header-rows: 1

   * - C
     - NOR ring (MHz)
     - plain ring (MHz)
   * - 0.05
     - 783.8
     - 991.8
   * - 0.10
     - 800.2
     - 1098.5
   * - 0.25
     - 833.7
     - 1260.1
   * - 0.50
     - 879.1
     - 1349.9
   * - 0.75
     - 925.0
     - 1409.6
   * - 0.90
     - 955.7
     - 1464.4
   * - 0.95
     - 970.2
     - 1490.2

The NOR ring moves by 9.0 to 9.5 MHz for every 0.05 of C from C = 0.25 to 0.85 and by up to
16.4 MHz at the ends, so the mixer interpolates over the whole range. Its period at C = 0.5 lies
1.36% below the mean of the periods at the two ends. It spans 186.4 MHz from C = 0.05 to 0.95,
against 498.4 MHz for the plain ring built from the same drawn cells.

The ring core's own configuration runs the same bench currents at its three corners, with the
layout's DRC, LVS and extraction. Run ``signoff run signoff/ring_core.toml`` on 2026-12-25 at
commit 37170ec, extracted layout:

.. list-table::
   :header-rows: 1

   * - corner
     - f at C = 0.5 (MHz)
     - f(0.95) over f(0.05)
   * - tt, 1.80 V, 27 C
     - 879.1
     - 1.231
   * - ss, 1.62 V, -40 C
     - 656.4
     - 1.179
   * - ff, 1.98 V, 85 C
     - 999.2
     - 1.306

The same deck runs the plain ring beside the ring core, each on its own bench currents and
buffer tap. ``signoff sim signoff/ring_core.toml ring_core_fc`` on 2026-12-25, extracted layout,
at commit 5be7bcd, gave the plain ring 1240.0 MHz at
C = 0.5 and a ratio f(0.95) over f(0.05) of 1.489 at tt, 929.5 MHz and 1.453 at ss, 1.62 V,
-40 C, and 1538.8 MHz and 1.649 at ff, 1.98 V, 85 C; the ring core's own figures in the same runs
moved by 0.4 MHz at most from the table above. The plain ring's rows hold it between 300 and
2000 MHz with a ratio of at least 1.1.

At the supply crossings (``make crossings``, commit 37170ec) the ring core gives 879.5 MHz at ss, 1.98 V and
871.8 MHz at ff, 1.62 V at C = 0.5. Both drawn rings measure 90.7 by 33.0 um (the plain ring 92.5
by 33.0 um), and their ring nodes carry 2.8 to 7.6 fF of wiring each.

Converter C(VIN)
----------------

The converter's pair runs on its own stage current, VREF across a res_high_po held by an
amplifier, so its steering width is a ratio of two res_high_po and does not follow ITAIL. Each
fold carries one unit more than the tails, which leaves each side a floor of an eighth of the
stage current, and a weak-inversion gain cell splits ITAIL in the ratio of the two fold outputs.
C therefore keeps its range at every band code while IFAST + ISLOW follows ITAIL. The gain cell
sits under the output mirrors, whose pfet_01v8 units need 1.36 V of source-gate voltage at 50 uA
at ss, -40 C, so its tail and the ITAIL input are w = 8 units on a 30 um lift. The fold cascodes
and their bias diode are low-threshold devices, so that their gate line leaves its sink units
saturated in the cold.

Run ``make converter-cvin BUILD=build/converter`` on 2026-12-25 at commit 80451c0, from the
schematic: C = IFAST / (IFAST + ISLOW) from operating points every 10 mV of VCTRL from 0 V to VDD,
then one transient with a power-down, a wake, 50 mV steps at both ends of the range and the three
TSEL settings. VREF, VTLO and VTHI are driven through 1 kOhm and VCTRL through 10 kOhm, ITAIL comes
from a bench source, and the outputs feed copies of the ring core's receiving side as its netlist
now stands: the diodes, their w = 4.2 um switches, the clamps and the gate loads of the 36 um mixer
devices. ITAIL at code 8 is the bias block's figure (see Band DAC) at each case (20.0, 23.7 and
15.3 uA at tt, ss and ff, 24.2 and 15.0 uA at the supply crossings, 31.9 uA at ss with low
resistors and 10.7 uA at ff with high resistors), times the band DAC's ratio of the code (0.544 at
code 0, 0.823 at code 5, 0.946 at code 7, 1.320 at code 12 and 1.693 at code 15). Each sign-off
corner also runs the code that the function bench picked there (see Band map). The same run takes
5.5 and 55 uA at each sign-off corner, just outside the least and the most that the bias delivers
at any case. The run writes ``build/converter/blocks/converter_cvin.txt``.

.. list-table::
   :header-rows: 1

   * - corner
     - code, ITAIL (uA)
     - C at 0.4 / 0.9 / 1.4 V
     - largest dC/dVIN (1/V)
     - smaller output's least current (uA)
     - wake (ns)
     - settling after 50 mV (ns)
   * - tt, 1.80 V, 27 C
     - 0, 10.9
     - 0.111 / 0.500 / 0.905
     - 0.981
     - 0.99
     - 31.0
     - 10.9
   * - tt, 1.80 V, 27 C
     - 5, 16.5
     - 0.116 / 0.500 / 0.900
     - 0.953
     - 1.58
     - 22.8
     - 8.8
   * - tt, 1.80 V, 27 C
     - 8, 20.0
     - 0.119 / 0.500 / 0.897
     - 0.938
     - 1.96
     - 25.2
     - 8.1
   * - tt, 1.80 V, 27 C
     - 15, 33.9
     - 0.130 / 0.500 / 0.888
     - 0.889
     - 3.58
     - 30.0
     - 6.8
   * - ss, 1.62 V, -40 C
     - 0, 12.9
     - 0.092 / 0.500 / 0.933
     - 1.066
     - 0.81
     - 42.6
     - 7.7
   * - ss, 1.62 V, -40 C
     - 8, 23.7
     - 0.104 / 0.500 / 0.923
     - 1.002
     - 1.70
     - 41.8
     - 5.9
   * - ss, 1.62 V, -40 C
     - 12, 31.3
     - 0.111 / 0.500 / 0.917
     - 0.966
     - 2.40
     - 43.3
     - 5.3
   * - ss, 1.62 V, -40 C
     - 15, 40.1
     - 0.118 / 0.500 / 0.910
     - 0.934
     - 3.31
     - 45.4
     - 5.0
   * - ff, 1.98 V, 85 C
     - 0, 8.3
     - 0.124 / 0.500 / 0.888
     - 0.928
     - 0.93
     - 37.2
     - 13.0
   * - ff, 1.98 V, 85 C
     - 7, 14.5
     - 0.130 / 0.500 / 0.882
     - 0.901
     - 1.69
     - 20.4
     - 9.7
   * - ff, 1.98 V, 85 C
     - 8, 15.3
     - 0.131 / 0.500 / 0.881
     - 0.898
     - 1.79
     - 19.6
     - 9.4
   * - ff, 1.98 V, 85 C
     - 15, 25.9
     - 0.138 / 0.500 / 0.874
     - 0.865
     - 3.17
     - 29.0
     - 7.7
   * - ss, 1.98 V, -40 C
     - 0, 13.2
     - 0.116 / 0.500 / 0.908
     - 1.021
     - 1.19
     - 23.6
     - 4.6
   * - ss, 1.98 V, -40 C
     - 8, 24.2
     - 0.128 / 0.500 / 0.896
     - 0.964
     - 2.43
     - 28.9
     - 3.8
   * - ss, 1.98 V, -40 C
     - 15, 41.0
     - 0.141 / 0.500 / 0.884
     - 0.905
     - 4.56
     - 32.9
     - 3.3
   * - ff, 1.62 V, 85 C
     - 0, 8.2
     - 0.111 / 0.500 / 0.877
     - 0.946
     - 0.87
     - 37.8
     - 16.9
   * - ff, 1.62 V, 85 C
     - 8, 15.0
     - 0.117 / 0.500 / 0.871
     - 0.917
     - 1.66
     - 27.9
     - 12.3
   * - ff, 1.62 V, 85 C
     - 15, 25.4
     - 0.124 / 0.500 / 0.863
     - 0.882
     - 2.95
     - 26.4
     - 10.2
   * - ss, 1.62 V, -40 C, low resistors
     - 0, 17.4
     - 0.091 / 0.500 / 0.931
     - 1.058
     - 1.11
     - 37.8
     - 6.8
   * - ss, 1.62 V, -40 C, low resistors
     - 8, 31.9
     - 0.105 / 0.500 / 0.919
     - 0.982
     - 2.37
     - 41.2
     - 5.2
   * - ss, 1.62 V, -40 C, low resistors
     - 15, 54.0
     - 0.125 / 0.500 / 0.902
     - 0.905
     - 4.81
     - 46.4
     - 4.7
   * - ff, 1.98 V, 85 C, high resistors
     - 0, 5.8
     - 0.123 / 0.500 / 0.890
     - 0.934
     - 0.64
     - 51.8
     - 17.1
   * - ff, 1.98 V, 85 C, high resistors
     - 8, 10.7
     - 0.130 / 0.500 / 0.884
     - 0.907
     - 1.23
     - 23.0
     - 12.1
   * - ff, 1.98 V, 85 C, high resistors
     - 15, 18.1
     - 0.136 / 0.500 / 0.878
     - 0.880
     - 2.17
     - 38.0
     - 9.7
   * - tt, 1.80 V, 27 C
     - range end, 5.5
     - 0.103 / 0.500 / 0.913
     - 1.020
     - 0.47
     - 46.2
     - 17.4
   * - tt, 1.80 V, 27 C
     - range end, 55.0
     - 0.143 / 0.500 / 0.875
     - 0.833
     - 6.34
     - 33.7
     - 6.0
   * - ss, 1.62 V, -40 C
     - range end, 5.5
     - 0.080 / 0.500 / 0.943
     - 1.139
     - 0.29
     - 60.6
     - 14.0
   * - ss, 1.62 V, -40 C
     - range end, 55.0
     - 0.132 / 0.500 / 0.898
     - 0.897
     - 5.06
     - 49.6
     - 4.9
   * - ff, 1.98 V, 85 C
     - range end, 5.5
     - 0.120 / 0.500 / 0.892
     - 0.946
     - 0.60
     - 47.2
     - 17.1
   * - ff, 1.98 V, 85 C
     - range end, 55.0
     - 0.154 / 0.500 / 0.858
     - 0.797
     - 7.30
     - 35.0
     - 6.3

The curve is monotonic from 0 V to VDD in every case, C stays within 0.080 and 0.943 from 0.4 to
1.4 V, and C(0.4 V) is at most 0.141 in every case that the bias can deliver. IFAST + ISLOW is
0.915 to 1.016 of ITAIL at VREF and stays within 1.3% of that value from 0.4 to 1.4 V. The ITAIL
pin sits between 0.54 and 0.77 V, inside the 0.5 to 1.0 V over which the bias block's run holds its
output (see Band DAC). The VCTRL switch is at most 8.96 kOhm at ss, 1.62 V, -40 C. With TSEL at 01,
10 and 11, C equals the curve at 0.4, 1.4 and 0.9 V within 0.001 in every case. The power-down
current, 200 to 400 ns after EN falls, is 15.2 nA at ff, 1.98 V, 85 C at code 15 and 16.7 nA at 55
uA. Wake is counted from the EN edge until both outputs stay within 2% of their level with VCTRL at
VREF, and ITAIL takes 5 ns to reach its value. Settling is the time after a 50 mV step from 0.45 to
0.40 V, 0.40 to 0.45 V, 1.35 to 1.40 V and 1.40 to 1.35 V until C stays within 2% of its settled
value, the worst of the four.

The running current with VCTRL at VREF is 125.8 uA at tt, code 8, ITAIL included. The stage takes
about 67 uA of it: 12 uA through the reference resistor, 12 uA in each of the nmos and pmos copy
lines, 27 uA in the two folds, 3 uA of cascode bias and 1.5 uA in the amplifier. ITAIL is drawn
three times, in the input units, in the gain cell through the output mirrors' diodes and in the
outputs, which is 59 uA at code 8. The budget of 40 uA counted ITAIL once. The floors that set
the settling at the ends of the range are an eighth of the stage current, so a smaller stage
would settle more slowly there.

The following are not met. Settling exceeds 10 ns in every case below 11 uA and at ff, 1.62 V up to
code 15: 10.9 ns at tt, code 0, 13.0 ns at ff, code 0, 16.9, 12.3 and 10.2 ns at ff, 1.62 V, codes
0, 8 and 15, 17.1 and 12.1 ns at ff with high resistors, codes 0 and 8, and up to 17.4 ns at 5.5
uA. The slow step is always the one at the low end, where the smaller output is about a tenth of
ITAIL and 2% of C is about 0.0025. Its pole is the gain cell's diode carrying the floor current
into about 200 fF. At the codes that the function bench picked (see Band map) the settling is 8.8
ns at tt, 5.3 ns at ss and 9.7 ns at ff. At ff, 1.62 V the input device leaves saturation at VIN =
1.4 V by 104 mV, the price of 20 mV of saturation for the fold units under mismatch, and C(1.4 V)
is still at least 0.863 there. At the range ends that the bias does not reach, dC/dVIN is 1.139 per
volt at ss with 5.5 uA, where the gain cell's pair runs further into weak inversion than its
diodes, and C(0.4 V) is 0.154 at ff with 55 uA, where it runs further out. The wake takes 37.8 to
46.4 ns at ss, 1.62 V, 19.6 to 38.0 ns at tt, ff and the supply crossings, and 51.8 ns at ff with
high resistors, code 0. It is set by the order in which the lines come up: the fold nodes rise only
once the folds carry more than the tails, which copy the nmos line while the folds wait for the 1.3
pF pmos line, then the gain nodes charge about 200 fF each from the folds, and last the output
mirrors' gates fall from VDD on half of ITAIL each.

The bench integrates with ngspice's default trapezoidal method, and none of these runs stopped on
its time step.

Run ``make converter-mismatch BUILD=build/converter`` on 2026-12-25 at commit 80451c0, from the
schematic: the same bench at tt, code 8 (20.0 uA) with the kit's mismatch models on, ngspice
seeds 1 to 30. Seeds 1 and 2 give different devices (C(0.9 V) of 0.505 and 0.464). The run
writes ``build/converter/blocks/converter_mismatch.txt``.

.. list-table::
   :header-rows: 1

   * - figure
     - nominal
     - mean
     - sigma
     - least
     - most
   * - C at 0.4 V
     - 0.119
     - 0.116
     - 0.016
     - 0.087
     - 0.138
   * - C at 0.9 V
     - 0.500
     - 0.503
     - 0.021
     - 0.464
     - 0.545
   * - C at 1.4 V
     - 0.897
     - 0.904
     - 0.017
     - 0.877
     - 0.943
   * - smaller output's least current (uA)
     - 1.96
     - 1.81
     - 0.30
     - 1.13
     - 2.29
   * - largest dC/dVIN (1/V)
     - 0.938
     - 0.960
     - 0.038
     - 0.886
     - 1.036
   * - settling after 50 mV (ns)
     - 8.1
     - 8.8
     - 2.3
     - 5.4
     - 13.1

Every seed is monotonic, C stays within 0.087 and 0.943 from 0.4 to 1.4 V, IFAST + ISLOW stays
within 4.4% of its value at VREF, and every device keeps at least 24 mV of saturation. Settling
after a 50 mV step exceeds 10 ns in 9 of the 30 seeds, at most 13.1 ns, always at the low end.
The seeds spread C(VREF) with a sigma of 0.021. An estimate from the devices' matching puts most
of it in the gain cell and the output mirrors.

Band map
--------

The band map is the CKOUT frequency of the whole VCO at VCTRL = VREF for each of the 16 codes. The
bias block sets the fixed-code spread over the corners through the spread of its own current
(see Band DAC), against the ring's own speed at a fixed current. Every band map below was made
on the threshold-referenced bias that came before the blend, and none has been made on the
present bias; the band search of the function bench in run S10 measures two or three codes at
each corner (Results).

Run ``make band-map BUILD=build/bias`` and then ``make band-spread BUILD=build/bias`` on
2026-12-25 in a checkout of commit 5b79d71, from the schematic, at the three sign-off corners and
both supply crossings. At that commit the ring core's schematic has no estimated wire loads,
because its layout brings its own, and its devices are sized for that drawn wiring, so the
schematic ring runs far faster than the drawn one and its frequency follows its current only
weakly.

.. list-table::
   :header-rows: 1

   * - corner
     - code 0 (MHz)
     - code 8 (MHz)
     - code 15 (MHz)
     - code 15 over code 0
     - largest step, codes 6 to 10
     - largest step elsewhere
     - 800 MHz
   * - tt, 1.80 V, 27 C
     - 1324.7
     - 1484.2
     - 1722.8
     - 1.301
     - 1.55%
     - 2.47%
     - below code 0
   * - ss, 1.62 V, -40 C
     - 844.5
     - 1095.6
     - 1270.3
     - 1.504
     - 2.20%
     - 3.88%
     - below code 0
   * - ff, 1.98 V, 85 C
     - 1785.3
     - 1951.9
     - 2048.3
     - 1.147
     - 0.24%
     - 2.51%
     - below code 0
   * - ss, 1.98 V, -40 C
     - 1391.5
     - 1595.2
     - 1864.6
     - 1.340
     - 1.64%
     - 2.57%
     - below code 0
   * - ff, 1.62 V, 85 C
     - 1213.5
     - 1355.9
     - 1567.5
     - 1.292
     - 1.44%
     - 2.42%
     - below code 0

The fixed-code spread over the five corners is 1.78 at code 8 and at most 2.11, at code 0. With
the schematic ring at that commit, 800 MHz lies below code 0 at every corner, so this map cannot
place the target. The map of the drawn ring core below does.

The map of the drawn ring core: ``make band-map`` on 2026-12-25 in a checkout of commit 175a378,
whose circuits and layout are those of commit 2d6b474 (runs S5 and S6), then ``make
band-spread``. The ring core is extracted by Magic from its layout; the bias,
converter and output buffer are schematics. The seven corners are the three sign-off corners, the
two supply crossings and the two passive crossings, where the resistors sit at the opposite corner
to the transistors.

.. list-table::
   :header-rows: 1

   * - corner, ring core extracted
     - code 0 (MHz)
     - code 8 (MHz)
     - code 15 (MHz)
     - code 15 over code 0
     - largest step, codes 6 to 10
     - largest step elsewhere
     - 800 MHz
   * - tt, 1.80 V, 27 C
     - 664.4
     - 877.1
     - 1116.5
     - 1.680
     - 2.73%
     - 4.00%
     - codes 5 and 6
   * - ss, 1.62 V, -40 C
     - 500.3
     - 717.5
     - 879.1
     - 1.757
     - 2.95%
     - 5.52%
     - codes 11 and 12
   * - ff, 1.98 V, 85 C
     - 426.6
     - 825.1
     - 1150.6
     - 2.697
     - 4.90%
     - 11.81%
     - codes 7 and 8
   * - ss, 1.98 V, -40 C
     - 731.2
     - 965.6
     - 1230.9
     - 1.683
     - 2.77%
     - 4.04%
     - codes 2 and 3
   * - ff, 1.62 V, 85 C
     - 524.8
     - 747.8
     - 974.5
     - 1.857
     - 3.08%
     - 5.49%
     - codes 10 and 11
   * - ss, 1.62 V, -40 C, low resistors
     - 607.7
     - 817.1
     - 935.9
     - 1.540
     - 2.24%
     - 4.74%
     - codes 6 and 7
   * - ff, 1.98 V, 85 C, high resistors
     - 254.7
     - 591.1
     - 935.9
     - 3.675
     - 7.15%
     - 13.19%
     - codes 12 and 13

800 MHz falls between codes 2 and 13 at all seven corners. The fixed-code spread, largest over
smallest frequency, is 1.63 at code 8 and at most 2.87, at code 0; the high-resistor ff corner sets
both, and over the other six corners it is 1.35 at code 8 and at most 1.71. Steps above the plan's
9% lie at ff, 1.98 V, from code 0 to code 5 (up to 11.81%), and at ff with high resistors from
code 0 to code 6 (up to 13.19%): at the lowest currents the fast ring's frequency grows faster than
its current, while the DAC's own steps stay below 8.8%. These steps lie away from the codes that
the band search picks at those corners (7 and 12), where the steps on either side are at most
4.90% and 7.65%, so every
function row stays reachable. The coarse low codes at ff are left open: reaching them at 800 MHz
would take a part about 40% slower than the ff corner, but they widen the band map's gaps for any
later use of the low codes.

``signoff sim`` of the function bench in run S6 chose code 5 (CKDIV4 199.75 MHz) at tt, code 12
(202.32 MHz) at ss, 1.62 V, -40 C and code 7 (196.99 MHz) at ff, 1.98 V, 85 C; the crossing runs
(Results, Crossings) chose codes 3, 10, 7 and 12.

Band DAC
--------

The bias block forms its DAC line from three references at a buffer node under a cascode
(figures from ``make sizing``, the sizing script's own runs of each part, tt, ss at 1.62 V and
-40 C with high resistors, ff at 1.98 V and 85 C with low resistors). A low-threshold pmos
(pfet_01v8_lvt at 0.6 uA/um) holds its source-gate voltage across a res_high_po of about 76 kOhm,
and a low-threshold follower closes the loop around it, so the resistor carries 8 uA at typical.
This threshold current rises in the cold and at the slow corner; eleven units of the core's nmos
diode carry 13.8 uA of it into the buffer node at typical. A beta multiplier of eight nfet_01v8
units against one, in moderate inversion over a res_high_po, gives 7.9 uA at typical, 5.7 at ss
and 11.0 at ff, rising with temperature; its copy of 3.03 times adds 24.1 uA at typical. A
low-threshold pmos diode over a 40 um res_high_po across the supply carries 14.7 uA at typical,
9.4 at ss and 21.0 at ff, and its copy of 1.15 times takes 17.0 uA away, so the line falls as the
supply rises, against the ring, which runs faster at a fixed current at a higher supply. The net
is 20.9 uA at typical, 22.6 at ss and 19.7 at ff. The supply copy is held to at most four fifths
of the other two at those corners and at three crossings (ss, 1.62 V, -40 C with low resistors,
ff, 1.98 V, 85 C and -40 C with high resistors), where the net is 35.4, 8.2 and 6.1 uA: the
supply sense follows the resistor corner less than the other two do, and a larger share would
leave nothing at fast transistors against high resistors. A seventh-size copy of the supply
diode gives the slow mixer half its floor, 2.1 uA at typical, 1.35 at ss and 3.0 at ff. The DAC
reference fingers see the drain voltage of the band units through a replica of the splitter. The
band units, their gate tree and the splitter keep their law: IRING and ITAIL move together with
BAND[3:0] at a ratio of 1.5, in steps of 8.8% except 4.6% at codes 11 to 14, where ss at -40 C
lands with the least span above VREF.

After the EN edge a weak pull-up raises the start node, which drops the drive node of the core and
lifts its nmos line. The cut of the start node follows the cascode gate, which rises only once
the sense device conducts. With EN low a header opens the core from VDD, switches open the two
low-threshold devices that would otherwise leak, and every gate is clamped to the rail that turns
its devices off.

The runs below were made on the threshold-referenced bias that came before the blend (commit
c6bdfc4), and have not been repeated on the present bias; its start-up figures at the five
sign-off corners are those of run S10 (Results), and its crossings those of the crossings run of
the refitted bias (Results).

Run ``make bias-dac BUILD=build/bias`` on 2026-12-25 at commit c6bdfc4, from the schematic: IRING
and ITAIL of the bias block alone into the inputs that they feed (the ring core's W = 4.6 um
diode behind its W = 4.2 um switch, and the converter's two W = 8 um diodes under W = 16 um
cascodes whose gates sit at 0.9 V), 30 fF on each line, for all 16 codes, averaged from 150 to
200 ns after an EN edge at 10 ns. The run covers the three sign-off corners, both supply crossings
and both passive crossings (ss, 1.62 V, -40 C with low resistors and ff, 1.98 V, 85 C with high
resistors). The table is written to ``build/bias/blocks/bias_dac.txt``.

.. list-table::
   :header-rows: 1

   * - corner
     - IRING at code 8 (uA)
     - of typical
     - largest step, codes 6 to 10
     - largest step elsewhere
     - code 15 over code 0
     - IRING over ITAIL, spread over codes
   * - tt, 1.80 V, 27 C
     - 29.92
     - 1.000
     - 5.79%
     - 8.71%
     - 3.115
     - 0.20%
   * - ss, 1.62 V, -40 C
     - 35.58
     - 1.189
     - 5.76%
     - 8.68%
     - 3.088
     - 0.18%
   * - ff, 1.98 V, 85 C
     - 22.87
     - 0.764
     - 5.80%
     - 8.74%
     - 3.133
     - 0.17%
   * - ss, 1.98 V, -40 C
     - 36.31
     - 1.213
     - 5.80%
     - 8.73%
     - 3.113
     - 0.15%
   * - ff, 1.62 V, 85 C
     - 22.45
     - 0.750
     - 5.80%
     - 8.74%
     - 3.126
     - 0.22%
   * - ss, 1.62 V, -40 C, low resistors
     - 47.85
     - 1.599
     - 5.71%
     - 8.71%
     - 3.038
     - 0.25%
   * - ff, 1.98 V, 85 C, high resistors
     - 16.06
     - 0.537
     - 5.88%
     - 8.95%
     - 3.153
     - 0.11%

Every step lies within 6% in codes 6 to 10 and 9% elsewhere, and the range is at least 3.038, the
smaller of the IRING and ITAIL ranges. The passive crossings are the extremes of the reference,
because the resistor itself moves by a third between its corners.

The same run holds the block at code 8 while the supply steps from 1.62 to 1.98 V, 100 ns a level
after an EN edge at the lowest level.

.. list-table::
   :header-rows: 1

   * - corner
     - IRING at 1.62 V (uA)
     - at 1.80 V
     - at 1.98 V
     - change
   * - tt, 27 C
     - 29.69
     - 29.92
     - 30.14
     - 1.53%
   * - ss, -40 C
     - 35.58
     - 36.03
     - 36.31
     - 2.05%
   * - ff, 85 C
     - 22.45
     - 22.66
     - 22.87
     - 1.85%

At ss, 1.62 V and -40 C, with the output forced from 0.5 to 1.0 V and the other output on its
input, IRING and ITAIL stay within 1.12% and 1.66% at code 8 and within 1.07% and 1.57% at code 15.
At code 15 the reference lines carry at most 321 fF (the DAC line with every unit gate, at ss),
120 fF (ref_n), 58 fF (sense), 47 fF (drive) and 41 fF (cascode gate), from the models' device
capacitances at the operating point plus the wire estimates, against 400 fF a line.

The core is a loop with gain. The run breaks it at the follower's gate, which every path of the
loop passes, and combines a voltage and a current injection there (Middlebrook's method) at
code 8.

.. list-table::
   :header-rows: 1

   * - corner
     - loop gain at 10 kHz
     - unity-gain frequency
     - phase margin
   * - tt, 1.80 V, 27 C
     - 28.4 dB
     - 135.5 MHz
     - 50.9 deg
   * - ss, 1.62 V, -40 C
     - 19.8 dB
     - 126.9 MHz
     - 79.4 deg
   * - ff, 1.98 V, 85 C
     - 24.7 dB
     - 95.0 MHz
     - 58.8 deg

The noise current density of IRING at code 8, typical, into its ring-core diode is 11.2 pA/rtHz
at 1 MHz and 11.0 pA/rtHz at 10 MHz (.noise, IRING turned into a voltage by a noiseless CCVS). The
core's diode units give 59% of the noise power, the buffer units 18% and the DAC reference fingers
8%. The sense resistor gives about 3%, all of it thermal, because res_high_po has no flicker noise
in the kit's models.

``signoff sim signoff/itaro.toml bias_start --corner NAME`` on 2026-12-25 at commit c6bdfc4, whose
bench loads the lines with the same inputs, from the schematic:

.. list-table::
   :header-rows: 1

   * - corner
     - settle_ns (row at most 50)
     - ramp_iref_pct (row 98 to 102)
     - own supply current (uA)
     - supply current with EN low (nA)
   * - tt, 1.80 V, 27 C
     - 25.5
     - 100
     - 37.9
     - 0.14
   * - ss, 1.62 V, -40 C
     - 28.9
     - 100
     - 43.2
     - 0.11
   * - ff, 1.98 V, 85 C
     - 30.2
     - 100
     - 31.9
     - 0.80

With the planted fault of ``tests/faults/bias_startup_gate.patch`` applied to a copy of that
commit, the same command gave settle_ns of 742 ns at tt, 1400 ns at ss (the core never started,
and ramp_iref_pct read 0) and 62.9 ns at ff, so bias_start fails at each corner. At ff the core
starts on its own from the leakage of the low-threshold follower, which leaves that corner only
12.9 ns beyond the row.

