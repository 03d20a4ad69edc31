Results
=======

This document records the whole sign-off runs of the Itaro VCO and the longer runs kept outside
CI. From run S5 on, the ring core and the plain ring are simulated from the extracted netlists of
their drawn layout (capacitance only, Magic), and the bias, converter and output buffer from their
schematics with estimated wire loads. The test logic is simulated as kit cells (power-down, from
run S9 on the flow's routed netlist) or as its RTL in Icarus through d_cosim (test mode and
start-up). From run S9 on, the real-number model and the logic's benches around it are part of
every run. Runs S1 to S4 were made on the first circuit, with every block a schematic.

Run S11, CI
-----------

``.ci/run`` on a fresh clone with an empty HOME, 2026-12-27, at commit d16a46a ("Converter wake:
the pair's tails reach the stage reference through 118 kOhm"), ring core extracted, other blocks
schematic, at the five corners of the locked limits. From this run on, the benches of the whole
VCO simulate the netlist with parallel copies of a transistor folded into one instance, which
leaves the circuit unchanged (see the failure note on the run time), and the start-up row takes
the worst of three wakes, with VCTRL at 0.4, 0.9 and 1.4 V. Start-up runs at the crossings (below)
shared the machine at the lowest priority for its first hour, and at normal priority for 19 of
the last 26 minutes of its spec check. The itaro spec check took 5912 s and ended OPEN with 26 of 29 items passed: the
three that failed are the rows not built yet, each on the pending list, and the phase-noise
stretch row missed and was printed. Of its planted faults, the bias start-up gate on the wrong
enable gave bias_start from 76.1 to 1400 ns over the five corners, the window's terminal count off
by one gave 76 failures of logic_bench, and the degeneration resistor at a fifth of its length
took the model's Kvco to 267.3 to 643.7 MHz/V, above the limit at three corners, so model_kvco
caught it: the faults check passed, 3 of 3, in 1182 s. The itaro configuration ended SIGNOFF
OPEN, every failing item on the pending list. The ring core configuration passed DRC, LVS, extraction and its five
frequency rows (446 s), and its planted layout fault was caught: SIGNOFF PASS. The whole of CI took
8020 s of wall time and 42,969 CPU-seconds (user and system time of the processes that it waited
for), exit 0.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt, 1.80 V, 27 C
     - ss, 1.62 V, -40 C
     - ff, 1.98 V, 85 C
     - ss, 1.62 V, 85 C
     - ff, 1.98 V, -40 C
     - mismatch, worst of 8
     - status
   * - function_tt, function: CKDIV4 at VREF, best code (MHz)
     - 194 to 206, 190 to 210
     - 199.14 (code 5)
     - 199.27 (code 13)
     - 198.71 (code 4)
     - 199.42 (code 10)
     - 201.74 (code 3)
     -
     - met
   * - function_rhigh: the same at ff, 1.98 V, 85 C, high resistors and capacitors (MHz)
     - 190 to 210
     - 193.95 (code 15)
     -
     -
     -
     -
     -
     - met
   * - tuning_low: lowest f, VCTRL 0.4 to 1.4 V (MHz)
     - at most 776
     - 722.2
     - 744.5
     - 699.0
     - 748.4
     - 696.2
     - 755.3 (sample 1)
     - met
   * - tuning_high: highest f, VCTRL 0.4 to 1.4 V (MHz)
     - at least 824
     - 864.7
     - 829.9
     - 893.9
     - 827.5
     - 924.2
     - 849.2 (sample 6)
     - met
   * - kvco: largest in 50 mV steps (MHz/V)
     - at most 400
     - 165.4
     - 133.2
     - 232.9
     - 112.7
     - 288.8
     - 227.2 (sample 2)
     - met
   * - technique: NOR span over plain span
     - at most 0.6
     - 0.3951
     -
     -
     -
     -
     -
     - met
   * - startup: EN to settled period, VCTRL 0.4 / 0.9 / 1.4 V (ns)
     - at most 100
     - 51.5 / 46.8 / 44.9
     - 50.4 / 48.9 / 47.4
     - 65.9 / 50.3 / 53.7
     - 58.7 / 55.7 / 52.7
     - 58.4 / 45.7 / 43.2
     -
     - met
   * - bias_start: EN to settled reference (ns)
     - at most 50
     - 24.4
     - 31.1
     - 31.0
     - 46.5
     - 31.0
     -
     - met
   * - bias_ramp: reference after a supply ramp (%)
     - 98 to 102
     - 100
     - 100
     - 100
     - 100
     - 100
     -
     - met
   * - powerdown: supply current, EN low, REF_CLK at 100 MHz, routed logic (uA)
     - at most 1
     -
     -
     - 0.0740
     -
     -
     -
     - met
   * - active: supply current running (mA)
     - at most 1.2
     - 0.5982
     -
     -
     -
     -
     -
     - met
   * - testmode: 32-cycle count error (counts)
     - at most 1
     - 0.785 (57, 69)
     - 0.560 (59, 66)
     - 0.476 (56, 72)
     - 0.873 (59, 66)
     - 0.296 (56, 74)
     -
     - met
   * - model_agreement: model against transistors at VREF (%), model
     - at most 3
     - 0.512
     - 0.443
     - 0.653
     - 0.309
     - 0.582
     -
     - met
   * - model_kvco: the model's largest Kvco in 50 mV steps (MHz/V), model
     - at most 400
     - 166.3
     - 137.6
     - 207.5
     - 117.4
     - 265.9
     -
     - met
   * - logic_bench: failures of the bench around the model, RTL
     - 0
     - 0
     -
     -
     -
     -
     -
     - met
   * - logic_reset: unknown outputs, RTL, with a power-up held from time zero
     - 0
     - 0
     -
     -
     -
     -
     -
     - met
   * - flow_drc, flow_antenna: violations of the routed logic
     - 0
     - 0 and 0
     -
     -
     -
     -
     -
     - met
   * - setup_slow, hold_slow: slack at the slow Liberty corner, 5% derate (ns)
     - at least 0
     - 0.4144 and 0.1712
     -
     -
     -
     -
     -
     - met
   * - setup_fast, hold_fast: slack at the fast Liberty corner, 5% derate (ns)
     - at least 0
     - 1.5758 and 0.1196
     -
     -
     -
     -
     -
     - met
   * - phase_noise at 1 MHz, stretch (dBc/Hz)
     - at most -85
     - -70.03
     - -70.66
     - -67.78
     - -72.16
     - -67.97
     -
     - missed

Against run S10 the function figures and the phase-noise estimate are the same to the printed
digit, and tuning moves by at most 0.3 MHz and Kvco by at most 3.4 MHz/V, from the fold, which
changes the order of the simulator's sums, and from the converter's new tail resistor, which
leaves its DC unchanged; the two were not separated at every corner (at tt the fold alone gave
165.42 MHz/V in a run of the tuning bench). The mismatch samples draw
other values than in run S10, since a folded group of units takes one draw at the mismatch of
that many units, and took codes 4 to 6. With VCTRL at VREF the wakes equal run S10's within 1.4
ns; with VCTRL at 0.4 V they are the slowest of the three at every corner. The model's start-up
delay read 34.3, 45.2, 42.7, 59.0 and 43.7 ns in the column order above.

Wall time of each bench run, from the first to the last file that it wrote, in seconds: tuning
1051 to 1818 for each of its thirteen runs, testmode 1696 to 2676, technique 807, startup 586 to
789 (three wakes side by side in each), model 478 to 640, powerdown 370, active 247, function 126
to 245, function_crossing 143, bias_start 63 to 99, phase_noise 20 to 29, logic 9, flow 5,
logic_reset 1. The three test-mode runs that ended last shared the machine with the start-up runs
at the crossings for their last 20 minutes.

Start-up bench with a 20 ps step
--------------------------------

After run S11 the start-up bench steps 20 ps, as the tuning staircase does, where run S11
stepped 10 ps. ``signoff sim`` of the start-up bench, 2026-12-27, on the netlists of commit
d16a46a with that bench, ring core extracted, other blocks schematic, wake with VCTRL at 0.4 /
0.9 / 1.4 V: 50.1 / 46.8 / 44.9 ns at tt (code 5) against run S11's 51.5 / 46.8 / 44.9, and
64.5 / 50.3 / 53.7 ns at ff, 1.98 V, 85 C (code 4) against 65.9 / 50.3 / 53.7. The two wakes that
moved moved by 1.4 ns, about one period, where the first period within 2% falls. The other corners
were not run with 20 ps; the crossings above were run with 10 ps.

Start-up at the crossings, on the present converter
---------------------------------------------------

The start-up bench (band search, then three wakes) at the crossings, 2026-12-27, with the netlists
of commit d16a46a, ring core extracted, other blocks schematic: ``signoff sim`` with ``--at`` for
the supply and temperature crossings, and the crossings run's own headers for the passive ones.
Worst wake over VCTRL 0.4 / 0.9 / 1.4 V, each within 100 ns:

.. list-table::
   :header-rows: 1

   * - crossing
     - best code
     - wake, VCTRL 0.4 / 0.9 / 1.4 V (ns)
   * - ss, 1.98 V, -40 C, high passives
     - 7
     - 61.0 / 40.5 / 47.3
   * - ss, 1.98 V, 85 C, high passives
     - 6
     - 50.7 / 50.2 / 50.8
   * - ff, 1.62 V, 85 C, low passives
     - 3
     - 66.9 / 53.1 / 48.5
   * - ff, 1.62 V, -40 C, low passives
     - 6
     - 44.9 / 41.8 / 39.9
   * - tt, 1.62 V, -40 C
     - 9
     - 45.0 / 44.7 / 43.0
   * - ss, 1.62 V, -40 C, low passives
     - 7
     - 48.9 / 44.7 / 43.1
   * - ff, 1.98 V, 85 C, high passives
     - 15
     - 86.8 / 66.2 / 63.7

The slowest wake is at ff, 1.98 V, 85 C with high passives, where the bias carries its least
current and itself settles in 51.4 ns (crossings run of the refitted bias). The first of these
runs (ss, 1.98 V, -40 C) had the machine to itself with the sign-off run; the others ran beside
it, and a first attempt at ff, 1.62 V, 85 C at the lowest priority gave no value within the
bench's 30 minutes and was run again.

Run S10, CI
-----------

``.ci/run`` on a fresh clone with an empty HOME, 2026-12-27, at commit add7d92 ("Band map test:
the fine steps are codes 11 to 14", on "Bias blend refitted against the resistor corner; function
row at ff 1.98 V 85 C with high passives"), ring core extracted, other blocks schematic, at the
five corners of the locked limits. For its first 40 minutes other runs of this project shared the
machine (the model bench at three corners and the crossings run), and two block runs at the lowest
priority ran beside it throughout, so its wall time is high. The itaro spec check took 7003 s and ended OPEN with 26 of 29 items
passed: the three that failed are the rows not built yet, each on the pending list, and the
phase-noise stretch row missed and was printed. Of its planted faults, the bias start-up gate on
the wrong enable gave bias_start from 76.1 to 1400 ns over the five corners and the window's
terminal count off by one failed logic_bench, and the degeneration resistor at a fifth of its
length took the model's Kvco to 267.3 to 643.7 MHz/V, above the limit at three corners, so
model_kvco caught it: the faults check passed, 3 of 3, in 2103 s. The itaro configuration ended
SIGNOFF OPEN, every failing item on the pending list. The ring core configuration had passed
DRC, LVS and extraction and was running its frequency rows when these figures were recorded.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt, 1.80 V, 27 C
     - ss, 1.62 V, -40 C
     - ff, 1.98 V, 85 C
     - ss, 1.62 V, 85 C
     - ff, 1.98 V, -40 C
     - mismatch, worst of 8
     - status
   * - function_tt, function: CKDIV4 at VREF, best code (MHz)
     - 194 to 206, 190 to 210
     - 199.14 (code 5)
     - 199.27 (code 13)
     - 198.71 (code 4)
     - 199.42 (code 10)
     - 201.74 (code 3)
     -
     - met
   * - function_rhigh: the same at ff, 1.98 V, 85 C, high resistors and capacitors (MHz)
     - 190 to 210
     - 193.95 (code 15)
     -
     -
     -
     -
     -
     - met
   * - tuning_low: lowest f, VCTRL 0.4 to 1.4 V (MHz)
     - at most 776
     - 722.3
     - 744.5
     - 698.9
     - 748.4
     - 696.2
     - 736.4 (sample 7)
     - met
   * - tuning_high: highest f, VCTRL 0.4 to 1.4 V (MHz)
     - at least 824
     - 864.6
     - 829.8
     - 893.6
     - 827.5
     - 924.5
     - 841.5 (sample 3)
     - met
   * - kvco: largest in 50 mV steps (MHz/V)
     - at most 400
     - 166.5
     - 132.8
     - 229.5
     - 113.9
     - 290.0
     - 202.9 (sample 3)
     - met
   * - technique: NOR span over plain span
     - at most 0.6
     - 0.3948
     -
     -
     -
     -
     -
     - met
   * - startup: EN to settled period (ns)
     - at most 100
     - 46.8
     - 50.3
     - 50.3
     - 55.7
     - 45.7
     -
     - met
   * - bias_start: EN to settled reference (ns)
     - at most 50
     - 24.4
     - 31.1
     - 29.8
     - 46.2
     - 31.0
     -
     - met
   * - bias_ramp: reference after a supply ramp (%)
     - 98 to 102
     - 100
     - 100
     - 100
     - 100
     - 100
     -
     - met
   * - powerdown: supply current, EN low, REF_CLK at 100 MHz, routed logic (uA)
     - at most 1
     -
     -
     - 0.0740
     -
     -
     -
     - met
   * - active: supply current running (mA)
     - at most 1.2
     - 0.5982
     -
     -
     -
     -
     -
     - met
   * - testmode: 32-cycle count error (counts)
     - at most 1
     - 0.785 (57, 69)
     - 0.561 (59, 66)
     - 0.477 (56, 72)
     - 0.873 (59, 66)
     - 0.296 (56, 74)
     -
     - met
   * - model_agreement: model against transistors at VREF (%), model
     - at most 3
     - 0.512
     - 0.443
     - 0.653
     - 0.309
     - 0.582
     -
     - met
   * - model_kvco: the model's largest Kvco in 50 mV steps (MHz/V), model
     - at most 400
     - 166.3
     - 137.6
     - 207.5
     - 117.4
     - 266.0
     -
     - met
   * - logic_bench: failures of the bench around the model, RTL
     - 0
     - 0
     -
     -
     -
     -
     -
     - met
   * - logic_reset: unknown outputs after reset, RTL
     - 0
     - 0
     -
     -
     -
     -
     -
     - met
   * - flow_drc, flow_antenna: violations of the routed logic
     - 0
     - 0 and 0
     -
     -
     -
     -
     -
     - met
   * - setup_slow, hold_slow: slack at the slow Liberty corner, 5% derate (ns)
     - at least 0
     - 0.4144 and 0.1712
     -
     -
     -
     -
     -
     - met
   * - setup_fast, hold_fast: slack at the fast Liberty corner, 5% derate (ns)
     - at least 0
     - 1.5758 and 0.1196
     -
     -
     -
     -
     -
     - met
   * - phase_noise at 1 MHz, stretch (dBc/Hz)
     - at most -85
     - -70.03
     - -70.66
     - -67.78
     - -72.16
     - -67.97
     -
     - missed

The band search of the function bench measured, besides the best code, code 8 and one or two
neighbours: 829.0 MHz at code 6 at tt, 782.9 MHz at code 12 at ss, -40 C, 692.0 and 845.9 MHz at
codes 2 and 5 at ff, 85 C, and 766.3 MHz at code 2 at ff, -40 C. With the best code the tuning
leaves at least 48.1 MHz below f(VREF) and 31.1 MHz above it, both at ss, 85 C (f(VREF)
796.4 MHz). The mismatch samples took codes 3 to 7. The model's start-up delay read 34.3, 45.2,
42.7, 59.0 and 43.7 ns in the column order above.

Wall time of each bench run, from the first to the last file that it wrote, in seconds: tuning
1774 to 2369 for each of its thirteen runs, testmode 2116 to 2905, model 407 to 977, technique 751,
startup 505 to 696, function 229 to 454, active 367, powerdown 323, function_crossing 130,
bias_start 45 to 52, phase_noise 34 to 48, logic 10, flow 4, logic_reset 1.

Run S9, CI
----------

``.ci/run`` on a fresh clone with an empty HOME, 2026-12-26, at commit 4ae7539 ("Model bench:
longer ring runs at codes away from the best one; counter clock's slow-corner rate cited from the
model's records; README: flow, model records, tester, pins"), ring core extracted, other blocks
schematic, with no other job of this project running. Wall time 2909 s: 2030 s in the itaro spec
check, 459 s in its planted faults and about 230 s in the ring core configuration; 53 pytest cases
passed. Verdicts: itaro SIGNOFF PASS (25 of 25 rows, the phase-noise stretch row missed and
printed, 3 of 3 planted faults caught), ring_core SIGNOFF PASS. This is the first run with the
model, the new test logic, its benches and its flow, and the power-down bench on the routed logic
with REF_CLK running. Every analog figure equals run S8's except testmode, whose counts moved by
one CKCNT edge of synchroniser latency.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt, 1.80 V, 27 C
     - ss, 1.62 V, -40 C
     - ff, 1.98 V, 85 C
     - mismatch, worst of 8
     - status
   * - function_tt, function: CKDIV4 at VREF, best code (MHz)
     - 194 to 206, 190 to 210
     - 199.75 (code 5)
     - 202.32 (code 12)
     - 196.99 (code 7)
     -
     - met
   * - tuning_low: lowest f, VCTRL 0.4 to 1.4 V (MHz)
     - at most 776
     - 724.1
     - 755.8
     - 699.2
     - 743.1 (sample 4)
     - met
   * - tuning_high: highest f, VCTRL 0.4 to 1.4 V (MHz)
     - at least 824
     - 873.6
     - 842.9
     - 898.3
     - 847.2 (sample 5)
     - met
   * - kvco: largest in 50 mV steps (MHz/V)
     - at most 400
     - 169.7
     - 132.9
     - 295.1
     - 217.6 (sample 3)
     - met
   * - technique: NOR span over plain span
     - at most 0.6
     - 0.3703
     -
     -
     -
     - met
   * - startup: EN to settled period (ns)
     - at most 100
     - 46.6
     - 46.9
     - 51.4
     -
     - met
   * - bias_start: EN to settled reference (ns)
     - at most 50
     - 25.5
     - 28.9
     - 30.2
     -
     - met
   * - bias_ramp: reference after a supply ramp (%)
     - 98 to 102
     - 100
     - 100
     - 100
     -
     - met
   * - powerdown: supply current, EN low, REF_CLK at 100 MHz, routed logic (uA)
     - at most 1
     -
     -
     - 0.0720
     -
     - met
   * - active: supply current running (mA)
     - at most 1.2
     - 0.5421
     -
     -
     -
     - met
   * - testmode: 32-cycle count error (counts)
     - at most 1
     - 0.107 (58, 70)
     - 0.536 (61, 67)
     - 0.115 (56, 72)
     -
     - met
   * - model_agreement: model against transistors at VREF (%), model
     - at most 3
     - 0.537 (803.6 against 799.3 MHz)
     - 0.441 (812.8 against 809.3 MHz)
     - 0.907 (794.3 against 787.2 MHz)
     -
     - met
   * - model_kvco: the model's largest Kvco in 50 mV steps (MHz/V), model
     - at most 400
     - 174.3
     - 139.8
     - 310.8
     -
     - met
   * - logic_bench: failures of the bench around the model, RTL
     - 0
     - 0
     -
     -
     -
     - met
   * - logic_reset: unknown outputs after reset, RTL
     - 0
     - 0
     -
     -
     -
     - met
   * - flow_drc, flow_antenna: violations of the routed logic
     - 0
     - 0 and 0
     -
     -
     -
     - met
   * - setup_slow, hold_slow: slack at the slow Liberty corner, 5% derate (ns)
     - at least 0
     - 0.4144 and 0.1712
     -
     -
     -
     - met
   * - setup_fast, hold_fast: slack at the fast Liberty corner, 5% derate (ns)
     - at least 0
     - 1.5758 and 0.1196
     -
     -
     -
     - met
   * - phase_noise at 1 MHz, stretch (dBc/Hz)
     - at most -85
     - -72.72
     - -73.47
     - -70.45
     -
     - missed

The flow and logic rows sit at the typical corner only because their benches simulate no corner.
The flow times the routed logic at the kit's slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V,
-40 C) Liberty corners, with CKCNT at 4.0 ns and 2.5 ns, and took 56 s of its own step times.
The model's start-up delay read 35.4, 42.8 and 41.9 ns at tt, ss and ff. The planted faults:
the degeneration resistor at a fifth of its length took the model's Kvco to 338.4 to 480.0 MHz/V
over the corners, above the limit at two of them (480.0 at ff), and model_kvco caught it; the
window's terminal count off by one gave 76 failures of logic_bench; the bias start-up gate on the
wrong enable gave bias_start from 62.9 to 1400 ns; the mixer leg with fewer fingers failed LVS.

Wall time of each bench run, from the first to the last file that it wrote, in seconds: tuning
731 to 826 for each of its eleven runs, testmode 830 to 926, technique 351, model 245 to 299,
startup 187 to 214, powerdown 164, active 119, function 67 to 101, phase_noise 15 to 18,
bias_start 10 to 13, logic 6, flow 4 (reading the result of make flow, which took about 70 s of
wall time in the build), logic_reset under 1.

Model records
-------------

``make model-records`` on 2026-12-26, at commit 0b91e18 for tt and ff and at c4eabed for ss
(the two differ only in how runs outside signoff write their model header), model figures. At
each corner the model bench took its tables at every band code: bias currents, the converter's
C(VIN - VREF), and the extracted ring core's f(C) at each code's currents, over 19 ratios at the
best code and over the converter's own range of C (0.12 to 0.91 at ff) at the others. The model
then gave the tuning curve in 10 mV steps at every code (``tuning_curves.txt`` in each corner's
folder), and ran the 1024-cycle count sequence at the best code, whose record
``itaro/tester.py`` turned into fmin, fmax and Kvco.

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - COUNT at VTLO, VTHI
     - fmin, tester (MHz)
     - fmax, tester (MHz)
     - Kvco, tester (MHz/V)
     - model f(0.4 V), f(1.4 V) (MHz)
     - model (f(1.4 V) - f(0.4 V)) / 1 V (MHz/V)
   * - tt, 1.80 V, 27 C
     - 5
     - 1869, 2259
     - 730.08 +- 0.39
     - 882.42 +- 0.39
     - 152.34 +- 0.78
     - 730.38, 882.71
     - 152.33
   * - ss, 1.62 V, -40 C
     - 12
     - 1943, 2169
     - 758.98 +- 0.39
     - 847.27 +- 0.39
     - 88.28 +- 0.78
     - 759.24, 847.22
     - 87.99
   * - ff, 1.98 V, 85 C
     - 7
     - 1814, 2333
     - 708.59 +- 0.39
     - 911.33 +- 0.39
     - 202.73 +- 0.78
     - 708.63, 911.25
     - 202.62

The tester's figures lie within 0.31 MHz of the model's own frequencies, inside the count's
quantisation of 0.39 MHz. The best-code figures of the bench equal run S9's at tt; at ss and ff
the whole-VCO band search outside signoff gives 810.5 and 785.3 MHz against 809.3 and 787.2 MHz in
run S9 with the same header and netlists, a difference whose cause was not found.

Largest Kvco of the model in 50 mV steps over VCTRL 0.4 to 1.4 V at each code, in MHz/V: 173 to
197 at tt and 114 to 155 at ss over all sixteen codes. At ff it falls from 1384 at code 0 through
741 (code 2), 458 (code 4) and 392 (code 5) to 227 to 316 at codes 7 to 15, because the ring's
f(C) at the lowest currents rises steeply above C = 0.8 (from 503 MHz at C = 0.80 to 767 MHz at
0.91 at code 0). The band search picks code 7 at ff. The low codes have not been run on the
transistors at ff, and the point stands in the pending list. Code 15 at 1.4 V reaches 1183.0 MHz
at tt, 906.9 MHz at ss and 1261.5 MHz at ff, so CKCNT stays below 316 MHz and the count below
saturation in the long window.

Run S8, CI
----------

``.ci/run`` on a fresh clone with an empty HOME, 2026-12-25, at commit 0c9177f ("Block runs: the
merged ring deck's run names its commit"), after the review mends: the ring core configuration's
one deck now runs both drawn rings, and the block-run scripts share one path to the extracted
netlist. No circuit changed. Wall time 2270 s, 2000 s of it in the itaro spec check and 152 s in
the ring core's (66 s in run S7, when the two rings ran as two decks at once); 35 pytest cases
passed. Verdicts: itaro SIGNOFF OPEN, every failing item on the pending list; ring_core SIGNOFF
PASS. Every figure of the itaro spec check equals run S7's. No other job of this project ran
beside it, yet single bench runs took longer than in run S7 (testmode at typical 963 s against
707 s, tuning at typical 693 s against 632 s), so the wall time of a whole run varies by several
minutes on this machine.

Run S7, CI
----------

``.ci/run`` on a fresh clone with an empty HOME, 2026-12-25, at commit 7ede57b ("Block runs: the
plain ring run names its commit"), signoff 1.6c, ring core extracted, other blocks schematic, with
nothing else running on the machine. Wall time 1801 s, 1603 s of it in the spec check; 35 pytest
cases passed. Verdicts: itaro SIGNOFF OPEN, every failing item on the pending list; ring_core
SIGNOFF PASS (drc, lvs, pex, spec and faults), its spec check now running the plain ring too.
Since run S6 only the bias start-up bench changed, which now loads IRING and ITAIL with the ring
core's switched diode and the converter's cascoded diodes: bias_start reads 25.5 ns at typical,
28.9 ns at ss and 30.2 ns at ff (25.3, 27.7 and 30.2 in run S6), and bias_ramp stays at 100%.
Every other figure, the mismatch samples included, equals run S6's to the last printed digit.

Wall time of each bench run, from the first to the last file that it wrote, in seconds: tuning
611 to 661 for each of its eleven runs, testmode 662 to 732, technique 262, startup 171 to 201,
active 113, function 52 to 78, powerdown 21, phase_noise 13, bias_start 9 to 10.

Run S6, CI
----------

``.ci/run`` on a fresh clone with an empty HOME, 2026-12-25, at commit 175a378 ("Results: run S5 on
the drawn core, the crossings and the start-up at both ends of the control range"), signoff 1.6c,
ring core extracted, other blocks schematic. Wall time 2189 s, 2012 s of it in the spec check,
while a band map used two threads of the machine; 29 pytest cases passed. Verdicts: itaro SIGNOFF
OPEN, every failing item on the pending list; ring_core SIGNOFF PASS (drc, lvs, pex, spec and
faults). Every figure that run S5 also measured is the same; this run adds the test-mode and
mismatch figures that run S5 lost to the time limit. The mismatch column is the worst of eight
fixed-seed samples at typical, each with its own band code (codes 4, 5, 3, 7, 4, 6, 5 and 4; f at
VREF from 790.9 to 811.9 MHz).

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt, 1.80 V, 27 C
     - ss, 1.62 V, -40 C
     - ff, 1.98 V, 85 C
     - mismatch, worst of 8
     - status
   * - function_tt: CKDIV4 at VREF, best code (MHz)
     - 194 to 206
     - 199.75 (code 5)
     -
     -
     -
     - met
   * - function: CKDIV4 at VREF, best code (MHz)
     - 190 to 210
     - 199.75
     - 202.32 (code 12)
     - 196.99 (code 7)
     -
     - met
   * - tuning_low: lowest f, VCTRL 0.4 to 1.4 V (MHz)
     - at most 776
     - 724.1
     - 755.8
     - 699.2
     - 743.1 (sample 4)
     - met
   * - tuning_high: highest f, VCTRL 0.4 to 1.4 V (MHz)
     - at least 824
     - 873.6
     - 842.9
     - 898.3
     - 847.2 (sample 5)
     - met
   * - kvco: largest in 50 mV steps (MHz/V)
     - at most 400
     - 169.7
     - 132.9
     - 295.1
     - 217.6 (sample 3)
     - met
   * - technique: NOR span over plain span
     - at most 0.6
     - 0.3703
     -
     -
     -
     - met
   * - startup: EN to settled period (ns)
     - at most 100
     - 46.6
     - 46.9
     - 51.4
     -
     - met
   * - bias_start: EN to settled reference (ns)
     - at most 50
     - 25.3
     - 27.7
     - 30.2
     -
     - met
   * - bias_ramp: reference after a supply ramp (%)
     - 98 to 102
     - 100
     - 100
     - 100
     -
     - met
   * - powerdown: supply current, EN low (uA)
     - at most 1
     -
     -
     - 0.0600
     -
     - met
   * - active: supply current, test logic idle (mA)
     - at most 1.2
     - 0.5421
     -
     -
     -
     - met
   * - testmode: 32-cycle count error (counts)
     - at most 1
     - 0.108
     - 0.536
     - 0.116
     -
     - met
   * - phase_noise, stretch: at 1 MHz (dBc/Hz)
     - at most -85
     - -72.7
     - -73.5
     - -70.5
     -
     - missed, stretch
   * - model, logic and flow rows
     -
     -
     -
     -
     -
     - not built

The technique row's spans are 149.7 MHz for the NOR ring and 404.2 MHz for the plain ring; over
f at VREF they are 0.1875 and 0.3539. The test-mode window's counts at VTLO and VTHI are 58 and 70
at typical, 61 and 67 at ss and 56 and 72 at ff.

Run S5
------

``signoff run signoff/itaro.toml`` on 2026-12-25 at commit 58b5cb0, signoff 1.6c, ring core
extracted, other blocks schematic. The run took 3258 s of wall time while a 30-sample mismatch run
and a band map shared the machine, so the test-mode runs and mismatch sample 7 reached signoff's
30-minute limit and gave no value. Every other row that is built was met.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt, 1.80 V, 27 C
     - ss, 1.62 V, -40 C
     - ff, 1.98 V, 85 C
     - status
   * - function_tt: CKDIV4 at VREF, best code (MHz)
     - 194 to 206
     - 199.75 (code 5)
     -
     -
     - met
   * - function: CKDIV4 at VREF, best code (MHz)
     - 190 to 210
     - 199.75
     - 202.32 (code 12)
     - 196.99 (code 7)
     - met
   * - tuning_low: lowest f, VCTRL 0.4 to 1.4 V (MHz)
     - at most 776
     - 724.1
     - 755.8
     - 699.2
     - met
   * - tuning_high: highest f, VCTRL 0.4 to 1.4 V (MHz)
     - at least 824
     - 873.6
     - 842.9
     - 898.3
     - met
   * - kvco: largest in 50 mV steps (MHz/V)
     - at most 400
     - 169.7
     - 132.9
     - 295.1
     - met
   * - technique: NOR span over plain span
     - at most 0.6
     - 0.3703
     -
     -
     - met
   * - startup: EN to settled period (ns)
     - at most 100
     - 46.6
     - 46.9
     - 51.4
     - met
   * - bias_start: EN to settled reference (ns)
     - at most 50
     - 25.3
     - 27.7
     - 30.2
     - met
   * - bias_ramp: reference after a supply ramp (%)
     - 98 to 102
     - 100
     - 100
     - 100
     - met
   * - powerdown: supply current, EN low (uA)
     - at most 1
     -
     -
     - 0.0600
     - met
   * - active: supply current, test logic idle (mA)
     - at most 1.2
     - 0.5421
     -
     -
     - met
   * - phase_noise, stretch: at 1 MHz (dBc/Hz)
     - at most -85
     - -72.7
     - -73.5
     - -70.5
     - missed, stretch

Crossings, refitted bias
------------------------

The commands of ``make crossings``, run on 2026-12-27 side by side rather than in turn, with the
netlists of commit 09e4947 (those of run S10): the function and bias start-up benches at the four
supply crossings through signoff's ``--at``, the ring core alone at both supplies, and the passive
crossings through the project's own model headers. The ring core is extracted, the other blocks
are schematics. IRING is the bias start-up bench's figure at code 8.

.. list-table::
   :header-rows: 1

   * - crossing
     - bias settles (ns)
     - IRING, code 8 (uA)
     - best code
     - f at VREF (MHz)
     - CKDIV4 (MHz)
   * - ss, 1.98 V, -40 C
     - 35.1
     - 26.1
     - 7
     - 793.9
     - 198.26
   * - ss, 1.98 V, 85 C
     - 36.5
     - 27.5
     - 6
     - 796.3
     - 198.98
   * - ff, 1.62 V, 85 C
     - 40.6
     - 37.9
     - 3
     - 793.4
     - 198.21
   * - ff, 1.62 V, -40 C
     - 27.0
     - 36.7
     - 6
     - 816.4
     - 204.00
   * - ss, 1.62 V, -40 C, low resistors
     - 34.1
     - 50.8
     - 7
     - 809.9
     - 202.47
   * - ff, 1.98 V, 85 C, high resistors
     - 51.4
     - 13.5
     - 15
     - 771.4
     - 193.02

Every case meets the function row's 190 to 210 MHz. The bias at ff, 1.98 V, 85 C with high
resistors settles 1.4 ns beyond the bias_start row's 50 ns, and that case stands in the pending
list; its best code is 15, the top of the dac. That case is also the project's own row
function_rhigh in every signoff run. The ring core alone at bench currents gives the same figures
as before (656.4 to 998.8 MHz at C = 0.5 over ss and ff at both supplies), as it takes no bias.

The same commands at commit 4f2f742, with the first blend of the bias, ran ss, 1.98 V, -40 C at
code 8 (800.9 MHz, CKDIV4 200.02 MHz, bias settled in 35.1 ns) and ff, 1.62 V, 85 C at code 4
(806.2 MHz, 201.45 MHz, 40.6 ns); the passive crossings then stopped at ff, 1.98 V, 85 C with high
resistors, where the function bench found no whole period, and ss, 1.62 V, 85 C at 1.98 V and
ff, 1.98 V, -40 C at 1.62 V were not yet in that commit's list.

Crossings
---------

Run ``make crossings`` on 2026-12-25 with the netlists of commit 2d6b474, those of run S5: the shortest
bench of each block at the supply crossings, through signoff's ``--at``, and at the passive
crossings, through the project's own model headers. The ring core is extracted, the other blocks
are schematics. The converter's own C(VIN) run covers the same crossings (Block runs, Converter
C(VIN)). The test logic has no corner of its own in these runs, since its d_cosim view runs the
RTL.

.. list-table::
   :header-rows: 1

   * - crossing
     - bias settles (ns)
     - IRING, code 8 (uA)
     - best code
     - f at VREF (MHz)
     - CKDIV4 (MHz)
   * - ss, 1.98 V, -40 C
     - 20.9
     - 36.5
     - 3
     - 812.1
     - 202.80
   * - ff, 1.62 V, 85 C
     - 28.3
     - 22.5
     - 10
     - 794.7
     - 198.56
   * - ss, 1.62 V, -40 C, low resistors
     - 27.3
     - 48.0
     - 7
     - 800.2
     - 200.06
   * - ff, 1.98 V, 85 C, high resistors
     - 40.4
     - 16.1
     - 12
     - 774.5
     - 193.85

Every case meets the function row's 190 to 210 MHz and the bias rows, so none became a row of
its own. The ring core alone at bench currents runs at 879.5 MHz at ss, 1.98 V and 871.8 MHz at
ff, 1.62 V, with f(0.95) over f(0.05) of 1.23 at both.

Start-up at the ends of the control range
-----------------------------------------

Run ``make startup-ends`` on 2026-12-25 with the netlists of commit 2d6b474, at typical, ring core extracted, other
blocks schematic: the start-up bench with VCTRL at 0.4 V under mismatch seed 1 and at 1.4 V under
seed 2, each after its own band search at VREF.

.. list-table::
   :header-rows: 1

   * - VCTRL
     - seed
     - code
     - EN to every period within 2% (ns)
   * - 0.4 V
     - 1
     - 4
     - 61.1
   * - 1.4 V
     - 2
     - 6
     - 42.7

Mismatch over 30 samples
------------------------

Run ``make mismatch-tuning`` on 2026-12-25, started at commit 175a378 (circuits and layout of
commit 2d6b474, those of runs S5 and S6), at typical, ring core extracted, other blocks schematic:
the tuning bench at 30 fixed-seed mismatch samples, each after its own band search at VREF. It took
51 minutes of wall time on 8 cores, about 15 of them beside another sign-off run. Samples 1 to 8
are the seeds of the sign-off run and gave the same figures as run S6. Every sample meets all three
rows.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - mean
     - sigma
     - worst, sample
   * - tuning_low: lowest f (MHz)
     - at most 776
     - 725.4
     - 13.1
     - 751.5, sample 14
   * - tuning_high: highest f (MHz)
     - at least 824
     - 870.2
     - 14.3
     - 842.1, sample 21
   * - kvco: largest in 50 mV steps (MHz/V)
     - at most 400
     - 179.8
     - 29.3
     - 246.2, sample 27

The worst samples stand 3.9 sigma (tuning_low), 3.2 sigma (tuning_high) and 7.5 sigma (kvco) from
their limits, taking the 30 samples as normal. The band search chose codes 3 to 8 (code 3 five
times, 4 eight times, 5 five times, 6 nine times, 7 twice and 8 once), and f at VREF lay from 783.5
to 811.9 MHz (mean 798.9, sigma 8.0). Each sample's figures:

.. list-table::
   :header-rows: 1

   * - sample
     - code
     - f at VREF (MHz)
     - lowest f (MHz)
     - highest f (MHz)
     - largest Kvco (MHz/V)
   * - 1
     - 4
     - 790.9
     - 727.8
     - 850.6
     - 142.8
   * - 2
     - 5
     - 795.6
     - 723.9
     - 881.2
     - 191.1
   * - 3
     - 3
     - 811.9
     - 717.1
     - 885.4
     - 217.6
   * - 4
     - 7
     - 806.3
     - 743.1
     - 867.5
     - 146.9
   * - 5
     - 4
     - 790.9
     - 725.9
     - 847.2
     - 150.3
   * - 6
     - 6
     - 808.2
     - 732.8
     - 896.4
     - 201.9
   * - 7
     - 5
     - 790.8
     - 717.7
     - 878.6
     - 201.7
   * - 8
     - 4
     - 783.5
     - 702.6
     - 859.7
     - 189.0
   * - 9
     - 6
     - 798.7
     - 718.8
     - 893.3
     - 204.9
   * - 10
     - 6
     - 801.3
     - 738.3
     - 877.8
     - 166.4
   * - 11
     - 5
     - 807.8
     - 733.3
     - 874.6
     - 169.2
   * - 12
     - 6
     - 805.9
     - 734.1
     - 861.9
     - 167.8
   * - 13
     - 6
     - 795.7
     - 718.7
     - 873.5
     - 175.6
   * - 14
     - 6
     - 810.9
     - 751.5
     - 884.9
     - 162.7
   * - 15
     - 4
     - 796.5
     - 718.4
     - 857.2
     - 179.8
   * - 16
     - 3
     - 807.5
     - 714.2
     - 877.6
     - 227.6
   * - 17
     - 3
     - 788.4
     - 726.0
     - 852.0
     - 147.5
   * - 18
     - 4
     - 792.8
     - 730.1
     - 851.4
     - 144.9
   * - 19
     - 4
     - 791.4
     - 717.2
     - 861.7
     - 164.2
   * - 20
     - 4
     - 801.4
     - 704.5
     - 878.2
     - 234.9
   * - 21
     - 4
     - 786.8
     - 718.7
     - 842.1
     - 163.3
   * - 22
     - 6
     - 797.3
     - 725.5
     - 888.8
     - 202.6
   * - 23
     - 8
     - 804.8
     - 738.0
     - 878.2
     - 161.0
   * - 24
     - 3
     - 808.5
     - 715.2
     - 877.2
     - 209.4
   * - 25
     - 6
     - 799.4
     - 729.1
     - 860.1
     - 158.4
   * - 26
     - 7
     - 795.6
     - 735.8
     - 864.8
     - 159.1
   * - 27
     - 3
     - 793.0
     - 696.8
     - 854.7
     - 246.2
   * - 28
     - 5
     - 809.2
     - 750.3
     - 871.9
     - 144.4
   * - 29
     - 5
     - 792.4
     - 716.4
     - 884.7
     - 206.2
   * - 30
     - 6
     - 804.9
     - 740.9
     - 873.5
     - 156.7

Run S4, CI, first circuit
-------------------------

``.ci/run`` on a fresh clone with an empty HOME, 2026-12-25, at commit 0378a77 ("Reasons beside
the switch, NAND and divider sizes"), after the sizing scripts and block runs moved to the
project's one ngspice runner and comments were added beside sizes; no device changed. Wall time
1095 s, 1015 s of it in the spec check; 24 pytest cases passed; verdict SIGNOFF OPEN. Every figure
in the spec check's table equals run S2's.

Run S3, CI, first circuit
-------------------------

``.ci/run`` on a fresh clone with an empty HOME, 2026-12-25, at commit 80da27b ("One model header
for every sizing script and block run"), which changed no netlist after run S2. Wall time 883 s,
809 s of it in the spec check; 24 pytest cases passed; verdict SIGNOFF OPEN, every failing row on
the pending list. Every figure in the spec check's table equals run S2's.

Run S2, first circuit
---------------------

``signoff run signoff/itaro.toml`` on 2026-12-25, at commit d1fee0a ("NOR starving width from the
sizing script at 6.5 uA/um"), signoff 1.6c. The spec check took 1656 s of wall time while two
block runs shared the machine. Verdict: SIGNOFF FAIL, because the pending list was still empty;
every row that failed now stands in the pending list with these figures. The mismatch run is
eight fixed-seed samples at typical.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt, 1.80 V, 27 C
     - ss, 1.62 V, -40 C
     - ff, 1.98 V, 85 C
     - mismatch, worst of 8
     - status
   * - function_tt: CKDIV4 at VREF, best code (MHz)
     - 194 to 206
     - 199.88 (code 7)
     -
     -
     -
     - met
   * - function: CKDIV4 at VREF, best code (MHz)
     - 190 to 210
     - 199.88
     - 151.86 (code 15)
     - 199.15 (code 0)
     -
     - missed at ss
   * - tuning_low: lowest f, VCTRL 0.4 to 1.4 V (MHz)
     - at most 776
     - 704.7
     - 543.3
     - 685.3
     - 726.7, sample 6 no value
     - met; mismatch row open
   * - tuning_high: highest f, VCTRL 0.4 to 1.4 V (MHz)
     - at least 824
     - 883.9
     - 643.2
     - 966.5
     - 853.1, sample 6 no value
     - missed at ss; mismatch row open
   * - kvco: largest in 50 mV steps (MHz/V)
     - at most 400
     - 214.0
     - 141.1
     - 526.8
     - 727.8 (sample 7)
     - missed at ff and in mismatch
   * - technique: NOR span over plain span
     - at most 0.6
     - 0.2992
     -
     -
     -
     - met
   * - startup: EN to settled period (ns)
     - at most 100
     - 54.4
     - 77.0
     - 57.2
     -
     - met
   * - bias_start: EN to settled reference (ns)
     - at most 50
     - 26.5
     - 27.0
     - 20.9
     -
     - met
   * - bias_ramp: reference after a supply ramp (%)
     - 98 to 102
     - 100
     - 100
     - 100
     -
     - met
   * - powerdown: supply current, EN low (uA)
     - at most 1
     -
     -
     - 0.0326
     -
     - met
   * - active: supply current, test logic idle (mA)
     - at most 1.2
     - 0.4106
     -
     -
     -
     - met
   * - testmode: 32-cycle count error (counts)
     - at most 1
     - 0.58
     - 0.636
     - 0.18
     -
     - met
   * - phase_noise, stretch: at 1 MHz (dBc/Hz)
     - at most -85
     - -73.3
     - -72.7
     - -73.8
     -
     - missed, stretch
   * - model, logic and flow rows
     -
     -
     -
     -
     -
     - not built

The tuning curve at typical, code 7, in the same run: 704.7 MHz at VCTRL = 0.4 V, 798.2 MHz at
0.9 V (VREF) and 883.9 MHz at 1.4 V, so the span is 93.5 MHz below VREF and 85.7 MHz above it.
The technique bench's plain ring, the same cells with an inverter in the NOR's place, moves from
845.7 to 1443.7 MHz over the same range.

Mismatch samples at typical, each with its own band code:

.. list-table::
   :header-rows: 1

   * - sample
     - code
     - f at VREF (MHz)
     - lowest f (MHz)
     - highest f (MHz)
     - largest Kvco (MHz/V), at VCTRL
   * - 1
     - 9
     - 791.3
     - 692.2
     - 882.3
     - 360.0, 0.50 V
   * - 2
     - 5
     - 798.2
     - 702.7
     - 877.2
     - 226.8, 0.85 V
   * - 3
     - 7
     - 797.9
     - 697.5
     - 887.4
     - 228.6, 0.80 V
   * - 4
     - 8
     - 787.4
     - 699.1
     - 853.1
     - 189.8, 0.75 V
   * - 5
     - 9
     - 803.7
     - 721.4
     - 879.1
     - 207.4, 0.90 V
   * - 6
     - 8
     - no value
     - no value
     - no value
     - no value: at 0.65 V the period drifts 1.5% over the 25 ns hold
   * - 7
     - 4
     - 814.3
     - 710.5
     - 902.4
     - 727.8, 0.60 V
   * - 8
     - 6
     - 806.6
     - 726.7
     - 893.0
     - 249.6, 0.50 V

Samples 1, 6 and 7 hold a nearly constant frequency from 0.40 V up to 0.50 or 0.60 V and then
jump. That points to the converter's offset putting C = 0 inside the control range, with the
frequency leaving that floor steeply; it is read from these curves, since the converter has not
yet been run alone under mismatch. At ff the same happens near C = 1, because code 0 lowers ITAIL and the converter's
steering width follows it. Both are the design review's finding M4, still open. The slow corner
misses the band because the ring's frequency at a fixed code spreads 2.81 times over the corners,
finding D2.

Run S1, first circuit
---------------------

The first whole run, on 2026-12-25 before the band search was fitted, took 16.5 minutes of wall
time and 60 minutes of CPU time. Its band search failed at ss, and its typical figures (f at VREF
815.7 MHz, Kvco 202.6 MHz/V, technique 0.3031) were made with the NOR ring's starving width at
11.2 um, which has since moved to 11.6 um. It is superseded by run S2.
