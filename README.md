# Itaro

Itaro is an 800 MHz voltage-controlled ring oscillator, a hard macro on SKY130 for the integer-N
PLL of a duty-cycled sub-GHz radio. Its gain is held low by asymmetric pulse-width control: a fast
three-stage loop and a slow five-stage loop share a current-weighted mixer, and the inverter that
both loops share is a NOR whose second input comes from a fixed-delay path, so the control voltage
moves only the HIGH width of each period. The macro wakes within 100 ns of an EN edge, draws under
1 uA when off, and counts its own frequency against a 100 MHz reference for a production tester.

```
 VCTRL --+
 VTLO  --+-- test mux -- VIN --+                        IFAST, ISLOW
 VTHI  --+      ^ TSEL         converter (VIN - VREF) ---------------+
 VREF  ------------------------+   ^ ITAIL                           v
 EN ----> bias: blended refs. -----+-- band DAC <-- BAND[3:0] --> ring core -- N --> output buffer --> CKOUT
          and supply sense             +------- IRING ----------> (NOR ring)         TSPC /2 ------> CKDIV2
                                                                                     TSPC /2 ------> CKDIV4
 TEST_EN, WIN_LONG, REF_CLK, EN ---> test logic <--- CKCNT (CKDIV4 gated by TEST_EN)
                                       +--> TSEL[1:0], COUNT[11:0], VALID, PHASE
```

## Results

The ring core and the plain ring are simulated from the extracted netlists of their drawn layout
(Magic, capacitance only); the bias, converter and output buffer are schematics with estimated
wire loads. The benches of the whole VCO fold parallel copies of a transistor into one instance
before they simulate, which leaves the circuit unchanged and cut the analysis of a 30 ns
transient at typical from 32.6 to 11.7 s. Every figure below comes from run S11, the CI run of
2026-12-27 at commit d16a46a, which the document [doc/results.rst](doc/results.rst) records in full with the earlier runs; the
datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives them with the macro's description.
Rows not met yet stand in [signoff/pending](signoff/pending). The corners are tt, 1.80 V, 27 C,
ss at 1.62 V and ff at 1.98 V, each at -40 and 85 C. The mismatch figures are the worst of eight
fixed-seed samples at typical, each with its own band code. Model rows come from the real-number
model, logic rows from the RTL in Icarus, flow rows from the routed test logic.

| row | limit | typical | worst, where | status |
|---|---|---|---|---|
| function_tt, CKDIV4 at VREF with the best code | 194 to 206 MHz | 199.14 MHz (code 5) | | met |
| function, the same over corners | 190 to 210 MHz | 199.14 MHz | 201.74 MHz (code 3), ff 1.98 V -40 C | met |
| function_rhigh, the same at ff 1.98 V 85 C with high passives | 190 to 210 MHz | | 193.95 MHz (code 15) | met |
| tuning_low, lowest f over VCTRL 0.4 to 1.4 V | at most 776 MHz | 722.2 MHz | 748.4 MHz, ss 1.62 V 85 C | met |
| tuning_high, highest f over VCTRL 0.4 to 1.4 V | at least 824 MHz | 864.7 MHz | 827.5 MHz, ss 1.62 V 85 C | met |
| kvco, largest in 50 mV steps | at most 400 MHz/V | 165.4 MHz/V | 288.8 MHz/V, ff 1.98 V -40 C | met |
| tuning_low, mismatch | at most 776 MHz | | 755.3 MHz, sample 1 | met |
| tuning_high, mismatch | at least 824 MHz | | 849.2 MHz, sample 6 | met |
| kvco, mismatch | at most 400 MHz/V | | 227.2 MHz/V, sample 2 | met |
| technique, NOR span over plain span | at most 0.6 | 0.3951 | | met |
| startup, EN to settled period, worst of VCTRL 0.4, 0.9, 1.4 V | at most 100 ns | 51.5 ns (VCTRL 0.4 V) | 65.9 ns, ff 1.98 V 85 C, VCTRL 0.4 V | met |
| bias_start, EN to settled reference | at most 50 ns | 24.4 ns | 46.5 ns, ss 1.62 V 85 C | met |
| bias_ramp, reference after a supply ramp | 98 to 102 % | 100 % | 100 % | met |
| powerdown, supply current with EN low, REF_CLK running | at most 1 uA | | 0.0740 uA, ff 1.98 V 85 C | met |
| active, supply current running | at most 1.2 mA | 0.5982 mA | | met |
| testmode, 32-cycle count error | at most 1 count | 0.785 | 0.873, ss 1.62 V 85 C | met |
| model_agreement, model against transistors at VREF | at most 3 % | 0.512 % | 0.653 %, ff 1.98 V 85 C | met |
| model_kvco, the model's largest Kvco | at most 400 MHz/V | 166.3 MHz/V | 265.9 MHz/V, ff 1.98 V -40 C | met |
| logic_bench, failures around the model | 0 | 0 | | met |
| logic_reset, unknown outputs, a power-up held from time zero included | 0 | 0 | | met |
| flow_drc, flow_antenna, violations after routing | 0 | 0, 0 | | met |
| setup_slow, hold_slow, 5% derate | at least 0 ns | | 0.4144 ns, 0.1712 ns | met |
| setup_fast, hold_fast, 5% derate | at least 0 ns | | 1.5758 ns, 0.1196 ns | met |
| phase_noise at 1 MHz, stretch | at most -85 dBc/Hz | -70.0 dBc/Hz | -67.8 dBc/Hz, ff 1.98 V 85 C | missed |

In run S11 the itaro spec check ends OPEN with 26 of 29 items passed: the three that failed are
the rows of the locked limits not built yet, each on the pending list, and the phase-noise stretch
row is missed and printed. Its three planted faults are caught, and the itaro configuration ends
`SIGNOFF OPEN`, every failing item on the pending list. The drawn ring core and plain ring pass
their own configuration, `signoff/ring_core.toml` (DRC, LVS, extraction and the frequency rows of
each ring alone), with `SIGNOFF PASS` and an area of 2994.9 um² (3055 um² for the plain ring).
The results document also records the runs kept outside CI. The crossings run of the refitted
bias meets the function row at every crossing. The start-up bench was run at every
supply, temperature and passive crossing on the present converter, and every wake there is within
100 ns at VCTRL 0.4, 0.9 and 1.4 V (86.8 ns at worst, ff 1.98 V 85 C with high passives, VCTRL
0.4 V). The runs of start-up under mismatch at both ends of the control range, of tuning and Kvco
over 30 mismatch samples at typical and of the model's records were made on the bias before its
refit and have not been repeated.

![ring core layout](doc/ring_core_layout.png)

## Use

The project needs ngspice 45, Yosys with read_slang, Icarus Verilog 13, Magic, netgen and
KLayout (which `signoff` runs on the layout), OpenROAD with the OpenROAD flow scripts under
`$FLOW_HOME` (default `/opt/orfs/flow`), Python 3 with numpy, pytest and gdstk (and matplotlib
for the datasheet's plots), the SKY130 PDK (sky130A) under `$PDK_ROOT`, and `signoff`, the sign-off command that CI runs on every
configuration in `signoff/`: `signoff/itaro.toml` holds every row of the specification, and
`signoff/ring_core.toml` signs off the drawn ring core and plain ring (DRC, LVS, extraction and
the frequency rows of each ring alone). Only a last line of `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make run` | the whole VCO at typical: band search, f at mid control and the tuning curve |
| `make layout` | draws the ring core and the plain ring with `layout/ring_core.py` into `build/layout/` |
| `make flow` | takes the test logic through the stock OpenROAD flow for sky130hd into `build/flow/`, and writes its routed netlist as kit cells for the power-down bench |
| `make test` | builds everything from source, runs the pytest cases, runs `signoff run` on each configuration and prints `signoff/pending` |

Block runs that are not sign-off rows are make targets whose results are kept in
[doc/block_runs.rst](doc/block_runs.rst): `make ring-fc`, `make converter-cvin`,
`make converter-mismatch`, `make band-map`, `make band-spread`, `make bias-dac` and `make band-law`
(the ring core's need for 800 MHz against the bias current at every corner). Runs too long
for CI are make targets whose results are kept in [doc/results.rst](doc/results.rst):
`make mismatch-tuning` (tuning and Kvco over 30 mismatch samples), `make crossings` (the shortest
bench of each block at the supply and passive crossings) and `make startup-ends` (start-up with
VCTRL at 0.4 and 1.4 V under mismatch) and `make model-records` (the model's tuning curves in
10 mV steps at every band code, and the 1024-cycle count sequence through the tester procedure,
at the five sign-off corners). `make sizing` prints the sizes that the netlists use.
`python3 -m itaro.tester RECORD` turns a tester's record of one part into fmin, fmax and Kvco.
`doc/plots.py` draws the datasheet's plots from a whole signoff run.

## Pins

The top subcircuit `itaro_vco` in `ip/itaro_vco.spice` has its ports in this order:
`vdd vss en band3 band2 band1 band0 vctrl vref vtlo vthi test_en win_long ref_clk ckout ckdiv2
ckdiv4 count11 ... count0 valid phase`. It instantiates `itaro_test`, the test logic, whose two
simulation views `make logic` builds from `rtl/itaro_test.sv`.

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | high runs the macro, low powers it down |
| band3 to band0 | input | coarse band code |
| vctrl | analog input | control voltage, 0.4 to 1.4 V in use |
| vref | analog input | 0.9 V reference |
| vtlo, vthi | analog input | test voltages, 0.4 and 1.4 V |
| test_en | input | starts the test sequence, low in normal use |
| win_long | input | count window of 1024 reference cycles when high, 32 when low, read once at the start of the sequence |
| ref_clk | input | 100 MHz count reference; may keep running while the macro is off, and is stopped at the macro's input while EN or TEST_EN is low |
| ckout | output | full-rate clock |
| ckdiv2, ckdiv4 | output | divided clocks by 2 and by 4, high for less than half of each period |
| count11 to count0 | output | result of the last count window; 4095 when the count saturates, 0 when CKCNT did not run, 0 while EN or TEST_EN is low |
| valid | output | high for 8 reference cycles once the count is complete |
| phase | output | low for the VTLO window, high for the VTHI window |

## Run time

The whole of CI, `.ci/run` on a fresh clone with an empty HOME, took 8020 s of wall time on
8 cores in run S11 (commit d16a46a), and 42,969 CPU-seconds (user and system time of every
process that it waited for, as its last lines print). Start-up runs at the crossings shared the
machine, at the lowest priority in its first hour and at normal priority for 19 of the last 26
minutes of its spec check. The itaro spec check took 5912 s, its
faults 1182 s, the ring core's configuration after it about 480 s and the build before them about
470 s. The run misses the aim of 30 minutes and the budget of 12,000 CPU-seconds, and its wall
time is over two hours. Three changes after run S11, none of them run as a whole yet, cut that
time: the two configurations now run at once and the flow beside the rest of the build, which
changes no figure, and the start-up bench steps 20 ps, as the tuning staircase does, where run
S11 stepped 10 ps (one start-up bench at tt and ff, 85 C with 20 ps is in Results). A start of
`.ci/run` on a fresh clone at commit 63a237e built everything, passed its tests, and ran both
configurations at once: the ring core's ended `SIGNOFF PASS` beside the itaro run, whose
function figures equalled run S11's; that run was stopped during its tuning runs, so its wall
time was not measured. Wall time of each bench run in run S11, from the first to the last file that it
wrote, with the ring core extracted; runs share the machine's cores, so a run is slower while
eight others are running:

| bench | runs | wall time of one run (s) |
|---|---|---|
| tuning | 5 corners and 8 mismatch samples | 1051 to 1818 |
| testmode | 5 corners | 1696 to 2676 |
| technique | typical | 807 |
| startup | 5 corners, three wakes each | 586 to 789 |
| model | 5 corners, and 5 more for its planted fault | 478 to 640 |
| powerdown | ff 1.98 V 85 C | 370 |
| active | typical | 247 |
| function | 5 corners | 126 to 245 |
| function_crossing | ff 1.98 V 85 C, high passives | 143 |
| bias_start | 5 corners | 63 to 99 |
| phase_noise | 5 corners | 20 to 29 |
| logic | no corner | 9 |
| flow | no corner, reading the result of `make flow` | 5 |
| logic_reset | no corner | 1 |

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one SPICE file for each block and the top level |
| layout/ | the gdstk script of the ring core and the plain ring, and its picture's script |
| rtl/, logic/ | test logic, the scripts that make its kit-cell and d_cosim views, and its flow script and constraints (logic/flow/) |
| model/ | the real-number SystemVerilog model of the macro |
| sizing/ | sizing scripts; their ngspice tables are build products |
| benches/ | sign-off benches and block runs |
| itaro/ | measurement code used by the benches, and the tester procedure |
| signoff/ | the locked limits, the sign-off configuration and the pending list |
| tests/ | pytest cases, the logic's Icarus benches and their inputs, and the planted faults |
| doc/ | datasheet and its plots, design review, results, block runs, notes on design failures |
