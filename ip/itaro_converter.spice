.subckt itaro_converter vdd vss en tsel1 tsel0 vctrl vtlo vthi vref itail ifast islow

* enable and select complements
* logic pfets at l = 0.25, since l = 0.15 leaks 37 nA at ff 85 C (sizing/converter.py)
xen_p en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsel1_p tsel1_n tsel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtsel1_n tsel1_n tsel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsel0_p tsel0_n tsel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtsel0_n tsel0_n tsel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vtlo on 01
xlow_pa sel_low_n tsel1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlow_pb sel_low_n tsel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlow_na sel_low_n tsel1_n stack_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_nb stack_low tsel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_pi sel_low sel_low_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlow_ni sel_low sel_low_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vthi on 10
xhigh_pa sel_high_n tsel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhigh_pb sel_high_n tsel0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhigh_na sel_high_n tsel1 stack_high vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_nb stack_high tsel0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_pi sel_high sel_high_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhigh_ni sel_high sel_high_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vctrl on 00 and 11
xctrl_pa sel_ctrl_n sel_low_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xctrl_pb sel_ctrl_n sel_high_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xctrl_na sel_ctrl_n sel_low_n stack_ctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctrl_nb stack_ctrl sel_high_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctrl_pi sel_ctrl sel_ctrl_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xctrl_ni sel_ctrl sel_ctrl_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42


* test mux
* 9.9 kOhm at 0.86 V at ss 1.62 V -40 C for each gate pair (sizing/converter.py)
xmux_ctrl_n vin sel_ctrl vctrl vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmux_ctrl_p vin sel_ctrl_n vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmux_low_n vin sel_low vtlo vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmux_low_p vin sel_low_n vtlo vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmux_high_n vin sel_high vthi vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmux_high_p vin sel_high_n vthi vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18

* itail input
* w = 8 units like the gain cell's tail, which must stay saturated at 55 uA at ss 1.62 V -40 C
* under the output mirrors. The pin then sits at 0.54 to 0.77 V from 5.5 to 55 uA.
xdiode_a diode_top itail vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdiode_b diode_top itail vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcascode_a itail vref diode_top vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcascode_b itail vref diode_top vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* tail line, opened from the diode and clamped to vss while en is low
xgate_n tail en itail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_p tail en_n itail vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp tail en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage current
* the amplifier holds refx at vref, so the stage current is vref over a res_high_po and the
* steering width a ratio of two of them, whatever itail, the band code or the temperature
* 74.9 kOhm for 12 uA (sizing/converter.py)
xref_res refx ref_bottom vss sky130_fd_pr__res_high_po w=0.69 l=158
xref_switch ref_bottom en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_source refx pgate_ref vdd_p vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 4 x 4 um for 60 degrees of phase margin at every corner (sizing/converter.py)
xref_comp pgate_ref refx sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xamp_sense amp_mirror refx amp_tail vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamp_ref pgate_ref vref amp_tail vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamp_load_d amp_mirror amp_mirror vdd_p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xamp_load pgate_ref amp_mirror vdd_p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xamp_tail1 amp_tail nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a trickle from the tail line starts the amplifier before its own tail is up
xamp_start amp_tail tail vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref_copy nline pgate_ref vdd_p vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* switched supply of every pmos that copies the stage current
* the copies' gates are parked at vss while en is low, so they wake fully on and their lines
* settle from below; the rail keeps them off meanwhile
xrail vdd_p en_n vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* nmos reference, 1.5 uA units
* w = 1 l = 2 is the most precise unit whose gate line stays under 0.5 pF, and with the pmos
* units it keeps the floor's copy error to a sigma of 0.017 of C (sizing/converter.py)
xnref1 nline nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref2 nline nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref3 nline nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref4 nline nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref5 nline nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref6 nline nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref7 nline nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref8 nline nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tails, a half of the stage current each
* their gates reach nline through 118 kOhm, so at a wake the tails come up after the folds, which
* charge both gain nodes before the pair steers, and the half on its floor starts near its level.
* The resistor carries no current, so the tails still copy nline exactly. With vctrl at 0.4 V,
* 200 um left ff, -40 C waking in 77 ns and 300 um overcharged the gain nodes at ss, -40 C
* (67 ns); 250 um gives 60 and 50 ns
xtail_res nline ntail vss sky130_fd_pr__res_high_po w=0.69 l=250
xtail_vin1 source_vin ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_vin2 source_vin ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_vin3 source_vin ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_vin4 source_vin ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_ref1 source_ref ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_ref2 source_ref ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_ref3 source_ref ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_ref4 source_ref ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pmos reference
* w = 3 l = 2 units, the most precise whose gate line stays under 1.5 pF (sizing/converter.py)
xpref_sink1 pline nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpref_sink2 pline nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpref_sink3 pline nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpref_sink4 pline nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpref_sink5 pline nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpref_sink6 pline nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpref_sink7 pline nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpref_sink8 pline nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpref1 pref_top pline vdd_p vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpref2 pref_top pline vdd_p vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpref3 pref_top pline vdd_p vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpref4 pref_top pline vdd_p vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpref5 pref_top pline vdd_p vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpref6 pref_top pline vdd_p vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpref7 pref_top pline vdd_p vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpref8 pref_top pline vdd_p vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* at the folds' cascode density, so the units' drains sit at the folds' level
xpref_cascode pline vcasc pref_top vdd sky130_fd_pr__pfet_01v8_lvt w=12.8 l=0.5 ad=3.712 as=3.712 pd=26.18 ps=26.18

* folds, one unit more than the tails, which leaves each output a floor of an eighth of the stage
xfold_vin1 fold_vin pline vdd_p vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfold_vin2 fold_vin pline vdd_p vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfold_vin3 fold_vin pline vdd_p vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfold_vin4 fold_vin pline vdd_p vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfold_vin5 fold_vin pline vdd_p vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfold_vin6 fold_vin pline vdd_p vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfold_vin7 fold_vin pline vdd_p vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfold_vin8 fold_vin pline vdd_p vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfold_vin9 fold_vin pline vdd_p vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfold_ref1 fold_ref pline vdd_p vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfold_ref2 fold_ref pline vdd_p vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfold_ref3 fold_ref pline vdd_p vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfold_ref4 fold_ref pline vdd_p vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfold_ref5 fold_ref pline vdd_p vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfold_ref6 fold_ref pline vdd_p vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfold_ref7 fold_ref pline vdd_p vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfold_ref8 fold_ref pline vdd_p vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfold_ref9 fold_ref pline vdd_p vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* degenerated pair
* natives, so that the vin side leaves its tails room at vin = 0.4 V at ss
* w = 16 steers the pair further at the ends of the range, which shortens the settling there
xpair_vin fold_vin vin source_vin vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpair_ref fold_ref vref source_ref vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 43.9 kOhm, the shortest that keeps dC/dVIN within 1.07 /V at ss, code 0 (sizing/converter.py)
xdegen source_vin source_ref vss sky130_fd_pr__res_high_po w=0.69 l=92

* fold cascodes
* low-threshold, since a pfet_01v8 bias diode needs 1.2 V at ss -40 C and left its sinks in triode
xcascode_vin gain_slow vcasc fold_vin vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcascode_ref gain_fast vcasc fold_ref vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the diode runs denser than the cascodes at their largest current, so the fold units keep at
* least the resistor's drop, which is vref times a ratio of two res_high_po
* 130 um is the shortest that leaves them 20 mV of saturation at ss and ff, so the folds sit as
* high as the vin device needs at 1.4 V (sizing/converter.py)
xcasc_res vdd_p casc_top vss sky130_fd_pr__res_high_po w=0.69 l=130
xcasc_diode vcasc vcasc casc_top vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcasc_sink1 vcasc nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcasc_sink2 vcasc nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gain cell
* the diodes and pair near weak inversion, so the outputs split itail as the folds split the
* stage current
* 30 um of lift shares the room under the output mirrors, whose vsg reaches 1.36 V at 50 uA at
* ss -40 C, between the tail and the pair (sizing/converter.py)
xcell_diode_slow gain_slow gain_slow lift vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcell_diode_fast gain_fast gain_fast lift vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xlift lift vss vss sky130_fd_pr__res_high_po w=0.69 l=30
xcell_slow mirror_slow gain_slow common vss sky130_fd_pr__nfet_01v8 w=27 l=0.5 ad=7.83 as=7.83 pd=54.58 ps=54.58
xcell_fast mirror_fast gain_fast common vss sky130_fd_pr__nfet_01v8 w=27 l=0.5 ad=7.83 as=7.83 pd=54.58 ps=54.58
xcell_tail1 common tail vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcell_tail2 common tail vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* outputs
xmirror_slow_d1 mirror_slow mirror_slow vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_slow_d2 mirror_slow mirror_slow vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_slow_o1 islow mirror_slow vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_slow_o2 islow mirror_slow vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_fast_d1 mirror_fast mirror_fast vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_fast_d2 mirror_fast mirror_fast vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_fast_o1 ifast mirror_fast vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_fast_o2 ifast mirror_fast vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down levels
* every copy line and every node of the stage to vss, the output mirrors to vdd
xpark_pgate_ref pgate_ref en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_nline nline en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_ntail ntail en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_pline pline en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_vcasc vcasc en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_fold_vin fold_vin en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_fold_ref fold_ref en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_source_vin source_vin en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_source_ref source_ref en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_gain_slow gain_slow en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_gain_fast gain_fast en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_mirror_slow mirror_slow en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpark_mirror_fast mirror_fast en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire loads
cw_en_n en_n vss 4f
cw_tsel1_n tsel1_n vss 1f
cw_tsel0_n tsel0_n vss 1f
cw_sel_low_n sel_low_n vss 1.5f
cw_sel_high_n sel_high_n vss 1.5f
cw_sel_ctrl_n sel_ctrl_n vss 1.5f
cw_sel_low sel_low vss 1f
cw_sel_high sel_high vss 1f
cw_sel_ctrl sel_ctrl vss 1f
cw_stack_low stack_low vss 0.2f
cw_stack_high stack_high vss 0.2f
cw_stack_ctrl stack_ctrl vss 0.2f
cw_vin vin vss 8f
cw_diode_top diode_top vss 1f
cw_tail tail vss 5f
cw_source_vin source_vin vss 3f
cw_source_ref source_ref vss 3f
cw_fold_vin fold_vin vss 4f
cw_fold_ref fold_ref vss 4f
cw_vcasc vcasc vss 6f
cw_refx refx vss 3f
cw_pgate_ref pgate_ref vss 3f
cw_vdd_p vdd_p vss 10f
cw_nline nline vss 6f
cw_ntail ntail vss 3f
cw_pline pline vss 8f
cw_pref_top pref_top vss 2f
cw_casc_top casc_top vss 1f
cw_gain_slow gain_slow vss 4f
cw_gain_fast gain_fast vss 4f
cw_lift lift vss 3f
cw_common common vss 2f
cw_mirror_slow mirror_slow vss 3f
cw_mirror_fast mirror_fast vss 3f

.ends itaro_converter
