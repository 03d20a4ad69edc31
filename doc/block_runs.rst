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

The band map is the CKOUT frequency of the whole VCO at VCTRL = VREF for each of the 16 codes. The
bias block sets the fixed-code spread over the corners through the spread of its own current,
which is 1.19 times typical at ss, -40 C and 0.76 times at ff, 85 C (see Band DAC), against the
ring's own speed at a fixed current.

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

The same script was run with the ring core as drawn: ``SIGNOFF_NETLIST=build/bias/extracted/cells.spice
python3 benches/band_map.py --corner NAME --build build/bias/extracted`` for each corner, then
``--spread``, on 2026-12-25. The cell file is the one that ``signoff sim signoff/itaro.toml
function`` writes: the ring core extracted by Magic from the layout built at commit ef88b73, with
the bias, converter and output buffer from the schematic. The script ran at commit 5b79d71, whose
frequency measurement is the same as at ef88b73, and it labelled its tables "schematic", a label
that has since been corrected.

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
     - 667.8
     - 881.3
     - 1121.0
     - 1.679
     - 2.72%
     - 4.01%
     - codes 4 and 5
   * - ss, 1.62 V, -40 C
     - 502.9
     - 716.7
     - 869.0
     - 1.728
     - 2.86%
     - 5.43%
     - codes 11 and 12
   * - ff, 1.98 V, 85 C
     - 434.0
     - 831.7
     - 1156.3
     - 2.664
     - 4.83%
     - 11.68%
     - codes 7 and 8
   * - ss, 1.98 V, -40 C
     - 735.1
     - 971.0
     - 1237.7
     - 1.684
     - 2.77%
     - 4.05%
     - codes 2 and 3
   * - ff, 1.62 V, 85 C
     - 528.0
     - 751.3
     - 978.2
     - 1.853
     - 3.10%
     - 5.45%
     - codes 10 and 11

With the drawn ring core the fixed-code spread is 1.36 at code 8 and at most 1.69, at code 0, and
800 MHz falls between codes 2 and 12 at all five corners. The steps above 9% lie at ff, 1.98 V
from code 0 to code 4 (434 to 649 MHz), where the ring's frequency grows faster than its current.
The DAC's own steps there are below 8.8%. ``signoff sim signoff/itaro.toml function --corner NAME``
in the same checkout of commit ef88b73 chose code 5 (803.4 MHz, CKDIV4 200.78 MHz) at tt, code 12
(796.8 MHz, 198.88 MHz) at ss, 1.62 V, -40 C and code 7 (794.2 MHz, 198.78 MHz) at ff, 1.98 V,
85 C, with the ring core extracted and the other blocks from the schematic.

Band DAC
--------

The bias block is a threshold-referenced current source. A low-threshold pmos (pfet_01v8_lvt at
0.6 uA/um) holds its source-gate voltage across a res_high_po of about 76 kOhm, and a
low-threshold follower closes the loop around it, so the resistor carries 8 uA at typical. The
vsg of that device moves further with process and temperature than the resistor does, so the
reference runs 1.19 times its typical current at ss and -40 C and 0.76 times at ff and 85 C, where
the ring is slower and faster at a fixed current. Sixteen units of the core's nmos diode carry
about 20 uA into the DAC reference under a cascode, whose gate comes from a small copy of the sense
device, and the DAC reference fingers see the drain voltage of the band units through a replica of
the splitter. IRING therefore moves about 2% at most over the supply range. The band units, their
gate tree and the splitter keep their law: IRING and ITAIL move together with BAND[3:0] at a
ratio of 1.5. The overall scale is the buffer's unit count, which IRING and ITAIL follow together.

After the EN edge a weak pull-up raises the start node, which drops the drive node of the core and
lifts its nmos line. The cut of the start node follows the cascode gate, which rises only once
the sense device conducts. With EN low a header opens the core from VDD, switches open the two
low-threshold devices that would otherwise leak, and every gate is clamped to the rail that turns
its devices off.

Run ``make bias-dac BUILD=build/bias`` on 2026-12-25 at commit 8611e05, from the schematic: IRING
and ITAIL of the bias block alone into copies of their loads (nfet_01v8 diodes of W = 4.6 and
2 um, L = 0.5 um, 30 fF each) for all 16 codes, averaged from 150 to 200 ns after an EN edge at
10 ns. The run covers the three sign-off corners, both supply crossings and both passive
crossings (ss, 1.62 V, -40 C with low resistors and ff, 1.98 V, 85 C with high resistors). The
table is written to ``build/bias/blocks/bias_dac.txt``.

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
     - 30.04
     - 1.000
     - 5.79%
     - 8.71%
     - 3.114
     - 0.19%
   * - ss, 1.62 V, -40 C
     - 35.71
     - 1.189
     - 5.76%
     - 8.68%
     - 3.087
     - 0.18%
   * - ff, 1.98 V, 85 C
     - 22.96
     - 0.764
     - 5.80%
     - 8.73%
     - 3.132
     - 0.16%
   * - ss, 1.98 V, -40 C
     - 36.44
     - 1.213
     - 5.80%
     - 8.73%
     - 3.112
     - 0.14%
   * - ff, 1.62 V, 85 C
     - 22.55
     - 0.751
     - 5.80%
     - 8.74%
     - 3.125
     - 0.21%
   * - ss, 1.62 V, -40 C, low resistors
     - 48.04
     - 1.599
     - 5.71%
     - 8.71%
     - 3.035
     - 0.26%
   * - ff, 1.98 V, 85 C, high resistors
     - 16.12
     - 0.537
     - 5.87%
     - 8.95%
     - 3.153
     - 0.11%

Every step lies within 6% in codes 6 to 10 and 9% elsewhere, and the range is at least 3.035, the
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
     - 29.80
     - 30.04
     - 30.26
     - 1.53%
   * - ss, -40 C
     - 35.71
     - 36.16
     - 36.44
     - 2.06%
   * - ff, 85 C
     - 22.55
     - 22.76
     - 22.96
     - 1.84%

At ss, 1.62 V and -40 C, with the output forced from 0.5 to 1.0 V and the other output on its
diode, IRING and ITAIL stay within 1.12% and 1.66% at code 8 and within 1.06% and 1.57% at code 15.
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
core's diode units give 60% of the noise power, the buffer units 18% and the DAC reference fingers
8%. The sense resistor gives about 3%, all of it thermal, because res_high_po has no flicker noise
in the kit's models.

``signoff sim signoff/itaro.toml bias_start --corner NAME`` on 2026-12-25 at commit a36c07c, whose
bias netlist is the one above, from the schematic:

.. list-table::
   :header-rows: 1

   * - corner
     - settle_ns (row at most 50)
     - ramp_iref_pct (row 98 to 102)
     - own supply current (uA)
     - supply current with EN low (nA)
   * - tt, 1.80 V, 27 C
     - 25.3
     - 100
     - 37.9
     - 0.14
   * - ss, 1.62 V, -40 C
     - 27.7
     - 100
     - 43.2
     - 0.11
   * - ff, 1.98 V, 85 C
     - 30.2
     - 100
     - 31.9
     - 0.80

With the planted fault of ``tests/faults/bias_startup_gate.patch`` applied to a copy of that
commit, the same command gave settle_ns of 741 ns at tt, 1400 ns at ss (the core never started,
and ramp_iref_pct read 0) and 62.5 ns at ff, so bias_start fails at each corner. At ff the core
starts on its own from the leakage of the low-threshold follower, which leaves that corner only
12.5 ns beyond the row.
