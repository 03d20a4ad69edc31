Results
=======

This document records the whole sign-off runs of the Itaro VCO and what each gave. Every figure
here comes from the schematic: transistor netlists of every analog block with estimated wire
loads, and the test logic as kit cells (power-down) or as its RTL in Icarus through d_cosim (test
mode). Nothing is drawn yet, so no figure comes from an extracted layout, and the model does not
exist yet.

Run S4, CI
----------

``.ci/run`` on a fresh clone with an empty HOME, 2026-12-25, at commit 0378a77 ("Reasons beside
the switch, NAND and divider sizes"), after the sizing scripts and block runs moved to the
project's one ngspice runner and comments were added beside sizes; no device changed. Wall time
1095 s, 1015 s of it in the spec check; 24 pytest cases passed; verdict SIGNOFF OPEN. Every figure
in the spec check's table equals run S2's.

Run S3, CI
----------

``.ci/run`` on a fresh clone with an empty HOME, 2026-12-25, at commit 80da27b ("One model header
for every sizing script and block run"), which changed no netlist after run S2. Wall time 883 s,
809 s of it in the spec check; 24 pytest cases passed; verdict SIGNOFF OPEN, every failing row on
the pending list. Every figure in the spec check's table equals run S2's.

Run S2
------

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

Run S1
------

The first whole run, on 2026-12-25 before the band search was fitted, took 16.5 minutes of wall
time and 60 minutes of CPU time. Its band search failed at ss, and its typical figures (f at VREF
815.7 MHz, Kvco 202.6 MHz/V, technique 0.3031) were made with the NOR ring's starving width at
11.2 um, which has since moved to 11.6 um. It is superseded by run S2.
