Itaro ring VCO
==============

Itaro is an 800 MHz voltage-controlled ring oscillator for SKY130, delivered as a hard macro for
the integer-N PLL of a duty-cycled sub-GHz radio. A fast three-stage loop and a slow five-stage
loop share a current-weighted mixer, and the inverter that both loops share is a NOR whose second
input comes from a fixed-delay path. The control voltage therefore moves only the HIGH width of
each period, which holds the gain to a few hundred MHz/V over a 1 V control range. Four band bits
place 800 MHz within the tuning range at every corner. The macro wakes within 100 ns of an EN
edge, draws under 1 uA when off, and counts its own frequency against a 100 MHz reference so that
a production tester can measure its tuning range and gain.

Every figure below names the run that made it and its source: *extracted* where the ring core
comes from its drawn layout (the bias, converter and output buffer are then schematics with
estimated wire loads), *schematic* where no block is drawn, and *model* where it comes from the
real-number model. Runs are listed in the Results document.

Block diagram
-------------

::

    VCTRL --+
    VTLO  --+-- test mux -- VIN --+                        IFAST, ISLOW
    VTHI  --+      ^ TSEL         converter (VIN - VREF) ---------------+
    VREF  ------------------------+   ^ ITAIL                           v
    EN ----> bias: blended refs. -----+-- band DAC <-- BAND[3:0] --> ring core -- N --> output buffer --> CKOUT
             and supply sense             +------- IRING ----------> (NOR ring)         TSPC /2 ------> CKDIV2
                                                                                        TSPC /2 ------> CKDIV4
    TEST_EN, WIN_LONG, REF_CLK, EN ---> test logic <--- CKCNT (CKDIV4 gated by TEST_EN)
                                          +--> TSEL[1:0], COUNT[11:0], VALID, PHASE

The bias block blends the current of a threshold reference, which rises in the cold, with that of
a beta multiplier, which rises with temperature, and takes away the current of a supply sense, so
that its current follows the ring's own need over process, temperature and supply. Its band DAC
scales IRING for the ring core and ITAIL for the converter together, and the supply sense also
gives the slow mixer half a floor current, which keeps the top of the tuning curve shallow at the
fast corner. The converter is a degenerated native pair
that turns VIN - VREF into the mixing ratio C = IFAST / (IFAST + ISLOW), with a floor current on
each side. The output buffer taps the ring with one small inverter and divides by two and by four
in TSPC stages. The test logic counts CKCNT over a window of REF_CLK cycles.

Pins
----

The top subcircuit is ``itaro_vco`` in ``ip/itaro_vco.spice``, with its ports in the order of this
table.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - en
     - input
     - high runs the macro, low powers it down
   * - band3 to band0
     - input
     - coarse band code, static during a count or a lock
   * - vctrl
     - analog input
     - control voltage from the loop filter, 0.4 to 1.4 V in use, 0 to VDD allowed
   * - vref
     - analog input
     - 0.9 V reference
   * - vtlo, vthi
     - analog input
     - test voltages, 0.4 V and 1.4 V from the tester
   * - test_en
     - input
     - starts the test sequence, low in normal use
   * - win_long
     - input
     - count window of 1024 REF_CLK cycles when high, 32 when low, read when the sequence starts
   * - ref_clk
     - input
     - 100 MHz count reference, which may keep running while the macro is off
   * - ckout
     - output
     - full-rate clock, whose duty cycle moves with VCTRL
   * - ckdiv2, ckdiv4
     - output
     - divided clocks by 2 and by 4, high for less than half of each period
   * - count11 to count0
     - output
     - result of the last count window
   * - valid
     - output
     - high for 8 REF_CLK cycles once COUNT holds a finished result
   * - phase
     - output
     - low for the VTLO window, high for the VTHI window

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - value
   * - supply
     - 1.62 to 1.98 V
   * - temperature
     - -40 to 85 C
   * - VCTRL source resistance
     - 10 kOhm
   * - VREF, VTLO, VTHI source resistance
     - 1 kOhm
   * - digital inputs and REF_CLK
     - driven by a kit buffer (sky130_fd_sc_hd__buf_1) on the macro's supply
   * - CKOUT load
     - sky130_fd_sc_hd__inv_4 and 20 fF
   * - CKDIV2, CKDIV4 load
     - sky130_fd_sc_hd__inv_2 and 10 fF

The characterisation corners are typical (tt, 1.80 V, 27 C), slow and cold (ss, 1.62 V, -40 C,
high resistors and capacitors), fast and hot (ff, 1.98 V, 85 C, low resistors and capacitors),
and the two ends of the band: slow and hot (ss, 1.62 V, 85 C, high resistors and capacitors) and
fast and cold (ff, 1.98 V, -40 C, low resistors and capacitors). Mismatch figures are the worst of
eight fixed-seed samples at typical, each with its own band code.

Electrical characteristics
--------------------------

Every figure in this table comes from run S11, the CI run of 2026-12-27 at commit d16a46a
(see Results). The source is *extracted* for the transistor rows, *model* for the model rows,
*RTL* for the logic benches in Icarus and *routed* for the flow's own timing. The columns are tt,
1.80 V, 27 C; ss, 1.62 V, -40 C; ff, 1.98 V, 85 C; ss, 1.62 V, 85 C; and ff, 1.98 V, -40 C.

.. list-table::
   :header-rows: 1
   :widths: 24 12 8 8 8 8 8 10 8 6

   * - parameter
     - limit
     - tt
     - ss cold
     - ff hot
     - ss hot
     - ff cold
     - mismatch, worst of 8
     - unit
     - source
   * - CKOUT at VCTRL = VREF, best band code
     - 760 to 840 (776 to 824 at tt)
     - 796.9 (code 5)
     - 797.2 (code 13)
     - 794.3 (code 4)
     - 797.8 (code 10)
     - 807.6 (code 3)
     -
     - MHz
     - extracted
   * - CKDIV4 at VCTRL = VREF, best band code
     - 190 to 210 (194 to 206 at tt)
     - 199.14
     - 199.27
     - 198.71
     - 199.42
     - 201.74
     -
     - MHz
     - extracted
   * - lowest CKOUT, VCTRL 0.4 to 1.4 V
     - at most 776
     - 722.2
     - 744.5
     - 699.0
     - 748.4
     - 696.2
     - 755.3
     - MHz
     - extracted
   * - highest CKOUT, VCTRL 0.4 to 1.4 V
     - at least 824
     - 864.7
     - 829.9
     - 893.9
     - 827.5
     - 924.2
     - 849.2
     - MHz
     - extracted
   * - largest Kvco in 50 mV steps
     - at most 400
     - 165.4
     - 133.2
     - 232.9
     - 112.7
     - 288.8
     - 227.2
     - MHz/V
     - extracted
   * - NOR ring span over plain mixer ring span
     - at most 0.6
     - 0.3951
     -
     -
     -
     -
     -
     -
     - extracted
   * - start-up, EN edge to every period within 2%, worst of VCTRL 0.4, 0.9 and 1.4 V (at 0.4 V at
       every corner)
     - at most 100
     - 51.5
     - 50.4
     - 65.9
     - 58.7
     - 58.4
     -
     - ns
     - extracted
   * - bias start-up, EN edge to reference within 2%
     - at most 50
     - 24.4
     - 31.1
     - 31.0
     - 46.5
     - 31.0
     -
     - ns
     - schematic
   * - bias reference after a supply ramp
     - 98 to 102
     - 100
     - 100
     - 100
     - 100
     - 100
     -
     - %
     - schematic
   * - supply current, running, test logic idle
     - at most 1.2
     - 0.598
     -
     -
     -
     -
     -
     - mA
     - extracted
   * - supply current, EN low, REF_CLK at 100 MHz
     - at most 1
     -
     -
     - 0.074
     -
     -
     -
     - uA
     - extracted, routed logic
   * - 32-cycle count against the waveform's frequency
     - at most 1
     - 0.785
     - 0.560
     - 0.476
     - 0.873
     - 0.296
     -
     - counts
     - extracted, RTL
   * - phase noise at 1 MHz offset, an estimate from .noise
     - at most -85 (stretch)
     - -70.0
     - -70.7
     - -67.8
     - -72.2
     - -68.0
     -
     - dBc/Hz
     - extracted
   * - model against the transistors, f at VREF, best code
     - at most 3
     - 0.512
     - 0.443
     - 0.653
     - 0.309
     - 0.582
     -
     - %
     - model
   * - model's largest Kvco in 50 mV steps
     - at most 400
     - 166.3
     - 137.6
     - 207.5
     - 117.4
     - 265.9
     -
     - MHz/V
     - model

The ring core is the only drawn block. Rows marked *extracted* simulate its extracted netlist
with the bias, converter and output buffer as schematics, and rows marked *schematic* use no
ring core (the bias benches). The phase-noise figure is an estimate from .noise of the delay
cells and the bias chain at their operating points, which leaves out the converter, the VCTRL
source and the supply. The mismatch column covers eight fixed-seed samples at typical, each with its own band
code.

The model composes the converter's C(VIN - VREF) with the ring core's f(C) at the band code's
IRING and ITAIL, each table taken from a block run at the same corner. Its start-up delay, the
bias start-up time plus the ring core's own start on ideal bench currents, reads 34.3 ns at tt,
45.2 ns at ss, -40 C, 42.7 ns at ff, 85 C, 59.0 ns at ss, 85 C and 43.7 ns at ff, -40 C in run
S11, shorter than the transistor figures above, because the model leaves out the converter's
wake. The model gives CKOUT a 50% duty cycle and switches VIN at once
when TSEL moves.

Band selection at wake
----------------------

The best band code is the code whose CKOUT frequency at VCTRL = VREF lies nearest 800 MHz. In run
S11 it is code 5 at tt (796.9 MHz), 13 at ss, 1.62 V, -40 C (797.2 MHz), 4 at ff, 1.98 V, 85 C
(794.3 MHz), 10 at ss, 1.62 V, 85 C (797.8 MHz) and 3 at ff, 1.98 V, -40 C (807.6 MHz), from the
function bench's band search on the extracted ring core. Adjacent codes differ by 8.8% in current,
and by 4.6% at codes 11 to 14, where ss at -40 C lands with the least tuning above f(VREF); the
neighbouring codes that the search measured lie 1.8% (ss, -40 C, code 12) to 6.5% (ff, 85 C,
code 5) away in frequency. With the best code, run S11 leaves at least 48.1 MHz of tuning below
f(VREF) and 31.1 MHz above it at every corner (both at ss, 85 C, where f(VREF) is 796.4 MHz). The
band map of the present bias over all sixteen codes has not been run.

The macro holds no band state. At each wake the PLL applies the code of its last lock, or
searches from the nominal code 8 in a few steps if the supply or temperature has moved, because
one code covers only about 4 to 7% of frequency. The code must be static while the loop is locked and
during a count. A code covers 800 MHz only near the supply and temperature at which it was chosen.
A change of the supply within its range can move 800 MHz out of the code's tuning range, so the
supply must hold steady while the loop is locked, and the PLL searches again whenever the supply or
temperature has moved. A code change moves the frequency within one settling of the bias lines, as
BAND[3:0] switches DAC units and not the reference.

The start-up time is measured from the EN edge, bias included, until every later period lies
within 2% of the settled period, with VCTRL held where the PLL's loop filter left it: the start-up
figures are the worst of three wakes, with VCTRL at 0.4, 0.9 and 1.4 V. The supply must be up
before EN rises. A supply ramp with EN already high wakes more slowly.

.. image:: startup.png

Tuning
------

.. image:: tuning_curves.png

.. image:: kvco.png

The NOR ring's span over VCTRL 0.4 to 1.4 V is compared with that of the same cells wired as a
plain mixer ring, in which the NOR is replaced by an inverter of its size.

.. image:: technique.png

Test mode
---------

With EN high, a rising TEST_EN starts one test sequence. The logic is held in reset while EN or
TEST_EN is low, and REF_CLK is stopped at the macro's input by the same two pins, so a running
reference costs no current while the macro is off or in normal use. WIN_LONG is read once, at the
start of the sequence.

.. list-table::
   :header-rows: 1

   * - step
     - length (REF_CLK cycles)
     - TSEL, VIN
     - outputs
   * - settling
     - 16
     - VTLO
     - PHASE low
   * - count window
     - 32 or 1024
     - VTLO
     - COUNT counts
   * - result
     - 8
     - VTLO
     - VALID high, PHASE low, COUNT holds the VTLO result
   * - settling, window, result
     - 16, 32 or 1024, 8
     - VTHI
     - the same with PHASE high
   * - end
     -
     - VCTRL
     - COUNT holds the VTHI result

The counter counts CKCNT, the CKDIV4 output gated by TEST_EN, while the window enable is high.
The enable passes a two-flop synchroniser and one more flop into the CKCNT domain, and both window
edges take the same path, so the count is off by one CKCNT edge at most. VALID rises only once the
stopped enable has been synchronised back into the REF_CLK domain.

.. list-table::
   :header-rows: 1

   * - case
     - COUNT at VALID
   * - CKCNT running, up to 4094 edges in the window
     - the number of CKCNT edges in the window
   * - 4095 edges or more (CKCNT at about 400 MHz or more in the long window)
     - 4095, held
   * - CKCNT stopped during the whole window
     - 0, because the counter is cleared before each window
   * - EN or TEST_EN low
     - 0, and VALID, PHASE and TSEL low

A sequence takes 2 x (16 + 32 + 8) REF_CLK cycles and a few of synchronisation with the short
window (about 1.2 us), and 2 x (16 + 1024 + 8) with the long one (about 21 us). A stopped
REF_CLK stops the sequence where it stands, with no VALID, and it goes on when REF_CLK runs
again. A CKCNT that stops in the middle of a window leaves the counter's busy flag set, so no
VALID follows until TEST_EN falls, and a CKCNT below about 10 MHz can raise VALID early in the
short window. Both lie far below any frequency that the ring gives. The test logic holds 37 flip-flops and is timed for CKCNT at 2.5 ns at the fast corner
and 4.0 ns at the slow one.

In run S11 the 32-cycle counts of the whole circuit (extracted ring core, logic in Icarus) were
57 and 69 at tt, 59 and 66 at ss at both temperatures, 56 and 72 at ff, 85 C and 56 and 74 at
ff, -40 C, within 0.873 counts of the frequencies measured from the CKOUT waveform. The logic's bench around the model (logic_bench) compares 63
windows exactly, with CKCNT from 25 to 851 MHz in both window lengths, a dead CKCNT, a stopped
REF_CLK and EN, TEST_EN and WIN_LONG moving mid-test, with no failure, and the reset run in
Icarus (logic_reset) finds no unknown output, also after a power-up that holds EN and TEST_EN low
from time zero and then runs a whole sequence. The routed logic meets timing with 0.414 ns of
setup and 0.171 ns of hold slack at the slow corner and 1.576 ns and 0.120 ns at the fast one, a
5% derate included.

Tester procedure
----------------

The tester runs the sequence with WIN_LONG high and records PHASE and COUNT at each VALID pulse.
``itaro/tester.py`` converts the record of one part into the tuning figures:

.. math::

   f = \frac{4 \cdot \mathrm{COUNT} \cdot 100\ \mathrm{MHz}}{1024}, \qquad
   K_{VCO} = \frac{f(\mathrm{VTHI}) - f(\mathrm{VTLO})}{1.4\ \mathrm{V} - 0.4\ \mathrm{V}}

fmin and fmax are the lower and higher of the two frequencies. A count is off by one CKCNT edge at
most, so each frequency carries a quantisation error of 0.39 MHz and Kvco one of 0.78 MHz/V. The
procedure rejects a part whose record lacks a window, holds a line that is not a phase and a
count, gives the windows out of the order VTLO then VTHI, or holds a saturated or zero count.

The procedure was run on the model's 1024-cycle count sequence at each corner (``make
model-records`` on 2026-12-26 at commit 0b91e18 for tt and ff and c4eabed for ss, which differ
only in how runs outside signoff write their model header, both with the bias before its refit,
whose band codes were 5 at tt, 12 at ss and 7 at ff; the records have not been remade on the
present bias; model figures, with the model's
tables taken from the extracted ring core and the schematic bias and converter). The tester's figures agree with the
model's own frequencies at 0.4 and 1.4 V within 0.31 MHz, inside the quantisation error.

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

Power-down
----------

With EN low, every bias gate is switched to the rail that turns its device off, every diode and
translation branch of the ring core is opened, the dividers' dynamic nodes are cleared, and
REF_CLK is stopped at the test logic's input gate. No node is left floating.

In run S11 the macro draws 0.074 uA from VDD at ff, 1.98 V, 85 C with EN and TEST_EN low and
REF_CLK running at 100 MHz, the routed test logic included. With the bias of run S9, REF_CLK
held low gave 0.080 uA, and the routed logic alone draws 27.2 nA with REF_CLK running and 35.0 nA
with it held low, against its budget of 500 nA (``signoff sim`` of the power-down bench, and an
ngspice run of the routed logic alone at the same corner, both on 2026-12-26 with the logic of
commit 4ae7539; the held-low case has not been run on the present bias). These leakage figures come from the kit's transistor models; the kit's Liberty leakage
is about 30 times higher and is not used. The REF_CLK pin's own
input capacitance, about 0.9 uA at 100 MHz, is charged by the driver outside the macro.

Layout and area
---------------

The ring core is drawn (``layout/ring_core.py``): the delay cells are identical tiles in one row,
the mixer's halves are mirror images with interleaved fingers, and dummies close each row. It
passes DRC, LVS and extraction in its own sign-off configuration. Area is reported only.

.. list-table::
   :header-rows: 1

   * - part
     - size
     - state
   * - ring core (``itaro_ring_core``)
     - 90.70 x 33.02 um, 2994.9 um2
     - drawn, DRC and LVS clean, extracted (capacitance only)
   * - plain mixer ring (``itaro_ring_plain``), for the technique comparison only
     - 92.52 x 33.02 um, 3055 um2
     - drawn, DRC and LVS clean, extracted
   * - test logic (``itaro_test``)
     - 70 x 70 um die, 2258 um2 of cells at 66% utilisation
     - routed by the stock OpenROAD flow for sky130hd, no routing or antenna violation
   * - bias, converter, output buffer
     -
     - schematic with estimated wire loads, not drawn

The macro's outline and pin placement are not drawn yet, so no total area is given.

.. image:: ring_core_layout.png

Not met
-------

Every row of the specification is met in run S11 except the stretch row on phase noise. The
points below stand in the project's pending list with their reasons.


.. list-table::
   :header-rows: 1

   * - item
     - figure
     - reason
   * - phase noise at 1 MHz offset (stretch)
     - -67.8 dBc/Hz at ff, 1.98 V, 85 C, -72.2 at best, against -85
     - an estimate from .noise of the delay cells and the bias chain; a current-starved ring
       of this power does not reach the stretch figure, and the bias's ptat reference adds to
       the chain's noise
   * - band step at ff, low codes
     - up to 11.8% (ff, 1.98 V) and 13.2% (ff, high resistors) at codes 0 to 6 on the bias
       before its refit, against the plan's 9%
     - the band map of the present bias has not been run; the codes in use at ff (3 and 4) step
       by 5.4% and 6.5% in frequency in run S11's band search
   * - band step in the fine codes
     - 8.8% in current at codes 6 to 10, against the plan's 6% there
     - the fine steps (4.6%) now sit at codes 11 to 14, where ss, -40 C lands with the least
       span above VREF; typical uses code 5
   * - best code at ff, 1.98 V, 85 C with high passives
     - code 15, 771.4 MHz (crossings run), against the plan's codes 1 to 14
     - the bias gives its least current there; the function row is met
   * - bias start-up at ff, 1.98 V, 85 C with high passives
     - 51.4 ns (crossings run), against 50 ns
     - the bias line carries its least current there; the row is met at the five sign-off
       corners
   * - Kvco at ff with low codes, model
     - 458 to 1384 MHz/V at codes 4 to 0 near VCTRL = 1.4 V, in the model's records of the bias
       before its refit
     - the records have not been remade; the band search now picks code 4 at ff, 85 C and code
       3 at ff, -40 C, with 232.9 and 288.8 MHz/V on the transistors in run S11
   * - converter settling at low ITAIL
     - over 10 ns for a 50 mV step in 9 of 30 mismatch seeds
     - no row depends on it, as each tuning level is held 50 ns
   * - converter running current
     - 126 uA against the plan's 40 uA
     - the active row is met at 0.598 mA against 1.2 mA
   * - phase margin of the bias and converter loops, converter start-up
     - not built
     - the locked limits ask for these rows, and no bench for them exists yet
   * - CI run time
     - 8020 s and 42,969 CPU-seconds for the whole of CI in run S11, its spec check 5912 s
     - the tuning and test-mode runs on the extracted ring core set the time

The bias, converter and output buffer are not drawn, and antenna rules are not run on the drawn
ring core.
