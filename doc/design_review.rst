Design review
=============

The plan was reviewed before any design work, and found faults are kept here with the test or
run that covers each. Findings R1 to R9 and M1 to M6 come from that review. Findings C1 and C2
came later from a second reading of the plan, and D1 to D3 from the first simulations of the
blocks. F1 to F8 come from a reading of the first circuit's netlists and from short runs of
single blocks at one corner (schematic figures). L1 to L7 come from a reading of the test logic's
RTL and its views and from a trial run of the stock flow, L8 from a power-up run of the RTL in
Icarus. P1 to P3 come from runs of the whole macro at the corners of the locked limits and at
the crossings. I1 comes from a reading of the datasheet. Every covering run exists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 20 6

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R1
     - Typical corner, VCTRL stepped from 0.4 to 1.4 V: with sharp mixer inputs the stronger slow
       half holds Z at its rail, so f(C) is flat below C = 0.5 and Kvco peaks near 500 MHz/V.
     - serious
     - F1 and S3 are starved until their edges last 1.5 times the fast-to-slow separation, and
       f(C) is measured before the converter is sized.
     - ring f(C) run, tuning_low, kvco
     - yes
   * - R2
     - Typical corner, two codes 9% apart at 765.5 and 834.4 MHz: the nearest gives CKDIV4 of
       208.6 MHz against 206 MHz.
     - serious
     - Steps of 6% at most from code 6 to code 10 and 9% elsewhere, from a thermometer DAC of 15
       individually sized units.
     - function_tt, band DAC table, band map
     - yes
   * - R3
     - One band code over ss at 1.62 V and -40 C against ff at 1.98 V and 85 C: a strong-inversion
       reference moves 3.1 to 3.9 times, more than sixteen codes can span.
     - serious
     - Weak-inversion beta multiplier, current proportional to T/R, and a DAC range of 3.0.
     - band map at every corner and crossing, function and tuning at every corner
     - yes
   * - R4
     - A 120 MHz span with the best code half a step high leaves f(0.4 V) at 780 MHz.
     - serious
     - At least 65 MHz below and above f(VREF) at every corner, with f(VREF) printed.
     - tuning_low, tuning_high
     - yes
   * - R5
     - Power-down at ff, 1.98 V, 85 C with REF_CLK running draws about 3 uA in the test logic.
     - serious
     - REF_CLK is stopped at the test logic's input while EN or TEST_EN is low (see L7).
     - powerdown, with REF_CLK at 100 MHz
     - yes
   * - R6
     - ss, 1.62 V, -40 C, VCTRL at 1.4 V: pfet diodes leave the converter's input device in triode
       and C tops out between 0.57 and 0.85.
     - serious
     - The pair is folded, so its drains sit near VDD (see D1).
     - converter C(VIN) run at ss, tuning_high at ss
     - yes
   * - R7
     - EN low at ff: clamping both starving lines fully on turns on the mirror and the diode of
       each translation branch, hundreds of uA from VDD to VSS.
     - serious
     - Diodes of lines clamped on are opened and every translation branch broken, a gate delay
       before the clamps act. The pmos lines are clamped off instead, and every stage output is
       held low by its own clamp, so the short-channel pfet switches see no voltage in power-down.
     - powerdown
     - yes
   * - R8
     - ss, -40 C, CKCNT near 160 MHz: VALID rises while the counter still counts, up to 3 counts
       short.
     - serious
     - VALID rises only after the counter's gate has been synchronised back into the REF_CLK
       domain.
     - testmode; logic_bench (exact counts at 25 to 851 MHz)
     - yes
   * - R9
     - EN rising at ss with the DAC on the beta multiplier's line: 1.2 pF, 110 ns to settle.
     - serious
     - Buffer mirror before the DAC, DAC devices of L = 0.5 um, no decoupling, at most 0.4 pF a
       line.
     - bias_start, startup
     - yes
   * - M1
     - Band searches of five 125 ns runs in every bench take CI to 36 to 60 minutes.
     - minor
     - At most three 30 ns runs from an oscillating start, a 10 ps step, and the CPU time of each
       bench in the README.
     - CI wall time
     - yes
   * - M2
     - A 250 MHz span gives about 340 MHz/V at its top.
     - minor
     - Span of 200 MHz at most.
     - kvco
     - yes
   * - M3
     - Technique after layout compares an extracted NOR ring with a schematic plain ring.
     - minor
     - The layout script draws both rings.
     - technique after layout
     - yes
   * - M4
     - ff, 85 C, a low band code: the steering width shrinks with ITAIL and Kvco rises by up to
       1.4 times.
     - minor
     - 320 MHz/V budgeted at every corner; the folded converter's width is checked over ITAIL
       from 10 to 40 uA.
     - kvco at ff, converter C(VIN) run
     - yes
   * - M5
     - EN falling in a window freezes the enable; WIN_LONG dropping late waits for a wrap of
       2080 cycles.
     - minor
     - Reset while EN or TEST_EN is low. WIN_LONG is sampled on the first REF_CLK edge after
       release (see L7) and held for the whole sequence.
     - logic_bench (EN and TEST_EN falling in a window and in VALID, WIN_LONG moving while
       counting), logic_reset
     - yes
   * - M6
     - ss, 1.62 V, -40 C: a standard-threshold VCTRL switch is nearly off at 0.9 V.
     - minor
     - Low-threshold transmission gate, at most 20 kOhm from 0.4 to 1.4 V.
     - converter C(VIN) run at ss
     - yes
   * - C1
     - The band budget uses only the three sign-off corners, which pair slow with 1.62 V and fast
       with 1.98 V. If a stage's delay goes as C VDD / 2I, the supply offsets the process there, and
       at ss, 1.98 V and at ff, 1.62 V the fixed-code spread grows beyond sixteen codes.
     - serious for the plan
     - The band map at both crossings shows the opposite in this ring: its frequency rises with
       the supply, so the crossings lie inside the sign-off corners (800 MHz at code 12 or 13 at
       ss, 1.98 V and near code 3 at ff, 1.62 V). A reference that rises with VDD would widen the
       spread here, so none was added. The spread that does break the plan is D2.
     - band map at the crossings
     - yes
   * - C2
     - The powerdown bench uses the logic as Yosys writes it. The routed logic adds port, clock
       tree and hold buffers that leak too, and no row sees them.
     - serious
     - The powerdown bench takes the flow's final routed netlist, every placed cell that has
       devices, connected by pin name (see L6).
     - powerdown
     - yes
   * - D1
     - Converter with nfet_01v8_lvt pair, tails to VSS and pfet diodes: the steering width can't
       exceed about +-0.3 V, because at VIN = 0.4 V the tail runs out of headroom and at 1.4 V the
       input device leaves saturation. dC/dVIN of 1.7 to 2.6 per volt.
     - serious
     - Folded pair of native nfet_03v3_nvt devices with cascoded tails: +-0.5 V.
     - converter C(VIN) run
     - yes
   * - D2
     - The ring core's frequency at fixed current is 1.5 times higher at ff than at ss, and it
       grows only as I^0.6 with the band current, so the band range does not cover the corner
       spread.
     - serious
     - Mended with the threshold-referenced reference of F1.
     - band map at every corner, function at ss and ff
     - yes
   * - D3
     - pfet_01v8 at L = 0.15 leaks 57 nA/um at ff, 85 C: the output buffer drew 585 nA in power-down.
     - serious
     - Output buffer pfets at L = 0.18 (1.4 nA/um); the ring core's switches never see the supply
       in power-down.
     - powerdown
     - yes
   * - F1
     - One band code over ss, 1.62 V, -40 C against ff, 1.98 V, 85 C: the PTAT reference moves 2.48
       times (1.54 from its law, 1.28 from the supply, 1.26 from the resistor corner), the ring adds
       1.5, and code 15 gives only 604 MHz at ss.
     - serious
     - Threshold-referenced reference: a low-threshold pmos holds its VSG across a res_high_po,
       so IRING is 1.19 times typical at ss, -40 C and 0.76 times at ff, 85 C, with a cascoded
       buffer that moves it by 2.1% at most from 1.62 to 1.98 V. On the extracted core the
       fixed-code spread of f(VREF) over the five supply and temperature corners is 1.35 at
       code 8 and 1.71 at worst, and 800 MHz lies between codes 2 and 13 at all seven corners.
     - band map at seven corners, function and tuning at every corner
     - yes
   * - F2
     - ff, 1.98 V, 85 C, code 0: Kvco of 526.8 MHz/V. The converter drives C to 0.97 at 1.4 V,
       where the ring's f(C) is steep (1870 MHz per unit of C), and its steering width follows
       ITAIL through a fixed resistor.
     - serious
     - The pair runs on its own stage current, VREF over a res_high_po, so the steering width
       is a ratio of two res_high_po and no longer follows ITAIL; a weak-inversion gain cell
       splits ITAIL in the folds' ratio. dC/dVIN moves by less than 0.14 per volt from code 0 to
       code 15 at any corner, and C stays within 0.09 to 0.93.
     - kvco at ff, converter C(VIN) run over codes
     - yes
   * - F3
     - 60 mismatch seeds at tt: the converter's end current, a fold source less the pair current,
       is 0.81 uA with a sigma of 1.1 uA, clips to zero in 19 seeds, and settles a 50 mV step in
       53.5 ns where it does not clip.
     - serious
     - Each fold carries one unit more than the two tails, so each output keeps a floor of an
       eighth of the stage current, and every current unit is a repeated W = 1, L = 2 nmos or
       W = 3, L = 2 pmos instance. Over 30 seeds no output clips, the floor is at least
       1.27 uA and a 50 mV step settles in 15.6 ns at worst.
     - converter C(VIN) over 30 seeds, tuning and kvco mismatch rows
     - yes
   * - F4
     - 3 fF more on each of z, d, f1 and s1 to s3 drop the ring from 812 to 522 MHz at code 8, tt,
       against wire estimates of 0.3 to 2 fF.
     - serious
     - The ring core is drawn, every row simulates its extracted netlist, and the ring was
       re-sized on it: stage switches doubled, starving and mixer devices about 2.5 times,
       mixer pmos switches at 4 um. The drawn ring nodes carry 2.8 to 7.6 fF.
     - every row on the extracted core, ring core configuration
     - yes
   * - F5
     - ff at 1.62 V runs faster than ff at 1.98 V at low current (652 against 568 MHz at
       18.5 uA), and C(1.4 V) is only 0.89 there because the native input device leaves
       saturation.
     - minor
     - The shortest bench of each block was run at both supply crossings and at both passive
       crossings, on the extracted core, and every one held: band codes 3, 10, 7 and 12, CKDIV4
       193.9 to 202.8 MHz, the bias settled within 40.4 ns. The re-sized ring runs faster at ff,
       1.98 V than at 1.62 V (999 against 872 MHz at bench currents), and the converter keeps
       C(1.4 V) at 0.863 or more at ff, 1.62 V. No case needed a row of its own.
     - crossing runs (make crossings), converter C(VIN) at the crossings
     - yes
   * - F6
     - A tuning level passed once its last six periods agreed within 0.5%, which a 40 to 50 ns
       exponential does while still several percent off.
     - minor
     - Each level is held 50 ns (the first 80 ns, while the bias and converter wake), and the
       mean of its last eight periods must agree with that of the eight before within 0.1%, or
       the level gives no value.
     - tuning, pytest case of a 45 ns lag
     - yes
   * - F7
     - The technique row compares absolute spans, 0.30, where the relative spans (span over
       f(VREF)) compare as 0.47.
     - minor
     - The row keeps the absolute spans of the same cells, as the specification states. The
       technique bench also prints both relative spans for the datasheet.
     - technique
     - yes
   * - F8
     - The phase-noise estimate fed the stage from a noiseless 30 uA. IRING's own 25.5 pA/sqrt(Hz)
       at 1 MHz gives about -71 dBc/Hz alone.
     - minor
     - The estimate adds the bias chain's noise, through the ring's measured sensitivity to its
       current, and says that the converter, VCTRL source and supply are left out.
     - phase_noise
     - yes
   * - L1
     - WIN_LONG high, CKCNT at 411 and 438 MHz: the 12-bit counter wraps and reads 114 and 388
       with VALID high, a plausible count.
     - serious
     - The count stops at 4095 and holds there, which the tester rejects.
     - logic_bench (411 and 438 MHz, 851 and 612 MHz, long windows), pytest case of a saturated
       count
     - yes
   * - L2
     - Slow corner, CKCNT at 2.35 ns: setup missed by 0.78 ns on the path from the synchronised
       window through the enable and clear of all 13 counter flops.
     - serious
     - The enable is a third flop after the synchroniser, the counter has no synchronous clear,
       and carries between its nibbles are registered, so the CKCNT path holds one nibble
       increment.
     - setup_slow, setup_fast
     - yes
   * - L3
     - CKCNT stopped after TSEL moves to VTHI: VALID rises with PHASE high and the VTLO count.
     - serious
     - A REF_CLK-domain register clears the counter domain asynchronously from the cycle after
       VALID falls until the middle of the next settling, so a dead CKCNT reads zero.
     - logic_bench (dead CKCNT in both phases, after and before a running one)
     - yes
   * - L4
     - The first synchroniser flop drove the counter's clear, so a late resolution could clear
       some bits and not others.
     - serious
     - The counter's clear is the asynchronous one of L3, released seven REF_CLK cycles before
       the window opens while every D input equals its reset value; the first synchroniser flop
       drives only the second.
     - logic_bench
     - yes
   * - L5
     - The logic's bench accepted one count either way (49 against 48 at 150 MHz passed) and never
       ran a wrap, a dead CKCNT, a stopped REF_CLK, CKCNT at or below 100 MHz or a drifting phase.
     - serious
     - The bench runs around the model and counts the CKCNT edges between the documented window
       edges itself, exactly, at 25 to 851 MHz in both window lengths, with REF_CLK 0.02% off
       10 ns, and covers each of those cases.
     - logic_bench, planted terminal-count fault
     - yes
   * - L6
     - ff, 1.98 V, 85 C, EN low: a trial flow added 60 cells, and the logic leaked 16.8 nA as
       synthesised and 50.7 nA as routed on the kit's transistor models (0.88 and 1.50 uA by
       Liberty, which those models contradict by about 30 times).
     - serious
     - The powerdown bench simulates the routed netlist on the kit's transistor models, and the
       logic's leakage budget of 500 nA is taken from them. The routed logic alone draws 27.2 nA
       there with REF_CLK running.
     - powerdown
     - yes
   * - L7
     - ff, 1.98 V, 85 C, EN low with REF_CLK running at 100 MHz: 26.4 uA in the test logic (schematic,
       logic as kit cells), against 1 uA.
     - serious
     - REF_CLK passes one AND gate with EN and TEST_EN before any other load. The first, possibly
       short, gated pulse after TEST_EN rises reaches only the reset synchroniser and flops still
       held in reset, because WIN_LONG is sampled one edge after release.
     - powerdown with REF_CLK at 100 MHz, logic_bench (a 0.3 ns first pulse)
     - yes
   * - P1
     - ff, 1.98 V, -40 C: code 0 gives 894.8 MHz, so no code places 800 MHz.
     - serious
     - A blend of threshold and ptat currents less a supply sense, and a floor on the slow
       mixer half from that sense.
     - function, tuning and kvco at five corners, band law
     - yes
   * - P2
     - ff, 1.98 V, 85 C, high resistors: IRING at code 8 is 0.57 uA and no code oscillates.
     - serious
     - The supply copy holds at most four fifths of the other two currents at every corner and
       crossing; the blend and the dac's fine steps were refitted.
     - function_rhigh, crossings, bias sizing
     - yes
   * - P3
     - ss, 1.62 V, -40 C, VCTRL 0.4 V: wake 125.7 ns, the half on its floor charging its gain node
       alone.
     - serious
     - The pair's tails wake after the folds, through 118 kOhm on their gates.
     - startup at three VCTRL levels, crossings
     - yes
   * - I1
     - The datasheet gave the divided clocks 50% duty, the wake without its EN edge, and no bound on
       supply or temperature while a code is held.
     - minor
     - Pin table, openings and band selection say what holds.
     - datasheet wording
     - yes
   * - L8
     - EN and TEST_EN low from time zero, no falling edge, then raised: RTL outputs unknown for a
       whole sequence.
     - minor
     - The gating signal comes from always_comb, whose time-zero run resets every flop.
     - logic_reset
     - yes
