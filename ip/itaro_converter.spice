.subckt itaro_converter vdd vss en tsel1 tsel0 vctrl vtlo vthi vref itail ifast islow

* enable and select complements
* logic pfets at L = 0.25 because L = 0.15 leaks 37 nA at ff 85 C, nfets minimum (sizing/converter.py)
xen_p en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsel1_p tsel1_n tsel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtsel1_n tsel1_n tsel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsel0_p tsel0_n tsel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtsel0_n tsel0_n tsel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vtlo on 01, same logic sizes
xlow_pa sel_low_n tsel1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlow_pb sel_low_n tsel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlow_na sel_low_n tsel1_n stack_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_nb stack_low tsel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_pi sel_low sel_low_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlow_ni sel_low sel_low_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vthi on 10, same logic sizes
xhigh_pa sel_high_n tsel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhigh_pb sel_high_n tsel0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhigh_na sel_high_n tsel1 stack_high vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_nb stack_high tsel0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_pi sel_high sel_high_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhigh_ni sel_high sel_high_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vctrl on 00 and 11, same logic sizes
xctrl_pa sel_ctrl_n sel_low_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xctrl_pb sel_ctrl_n sel_high_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xctrl_na sel_ctrl_n sel_low_n stack_ctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctrl_nb stack_ctrl sel_high_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctrl_pi sel_ctrl sel_ctrl_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xctrl_ni sel_ctrl sel_ctrl_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* test mux
* 9.9 kOhm at 0.86 V at ss 1.62 V -40 C per gate pair (sizing/converter.py), every input alike
xmux_ctrl_n vin sel_ctrl vctrl vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmux_ctrl_p vin sel_ctrl_n vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmux_low_n vin sel_low vtlo vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmux_low_p vin sel_low_n vtlo vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmux_high_n vin sel_high vthi vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmux_high_p vin sel_high_n vthi vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18

* input diode
* the W = 2 L = 0.5 diode as two W = 1 units, the unit that every tail and reference copies
xdiode_a diode_top itail vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode_b diode_top itail vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascodes at vref hold every unit's drain at 0.33 V (sizing/converter.py), one per unit
xcascode_a itail vref diode_top vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcascode_b itail vref diode_top vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* tail line, opened from the diode and clamped to vss while en is low
* the gate and clamp carry no current, minimum size
xgate_n tail en itail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_p tail en_n itail vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp tail en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tails, itail / 2 each, unit and cascode copied from the input
xtail_vin sink_vin tail vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_ref sink_ref tail vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_cascode_vin source_vin vref sink_vin vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail_cascode_ref source_ref vref sink_ref vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* degenerated pair
* native devices, because an nfet_01v8_lvt needs 0.6 V of vgs at 10 uA at ss (sizing/converter.py)
* and leaves no room below its source for the tail at vin = 0.4 V
* gm/id = 21.9 at 10 uA, vgs from 0.06 V at 1 uA to 0.36 V at 40 uA at ss (sizing/converter.py)
xpair_vin fold_vin vin source_vin vss sky130_fd_pr__nfet_03v3_nvt w=32 l=0.8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpair_ref fold_ref vref source_ref vss sky130_fd_pr__nfet_03v3_nvt w=32 l=0.8 ad=9.28 as=9.28 pd=64.58 ps=64.58
* 28.8 kOhm, the widest steering that keeps C within 0.045 of its ends at 20 uA (sizing/converter.py)
xdegen source_vin source_ref vss sky130_fd_pr__res_high_po w=0.69 l=60

* fold reference, itail / 2 through one copied unit into a cascoded pmos unit
xref_n ref_sink tail vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_cascode_n pgate vref ref_sink vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* gm/id = 14.1 at 10 uA, vdsat 0.12 V at ss (sizing/converter.py)
xref_p ref_mid pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* same unit as the fold cascodes, so its source sits at the folds' level
xref_cascode_p pgate vcasc ref_mid vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* cascode gate bias
* about itail / 4, enough to hold the line
xbias_n vcasc tail vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.25 V across each fold source at ss, 20 uA (sizing/converter.py)
xbias_p bias_drain vcasc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* closes the diode while en is high, a few mV at 5 uA
xbias_switch bias_drain en vcasc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* folds, two reference units each, so that each fold sources itail
* islow is the vin side, which loses current as vin rises; ifast is the vref side
xsource_vin_a fold_vin pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsource_vin_b fold_vin pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsource_ref_a fold_ref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsource_ref_b fold_ref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gm/id = 17.7 at 10 uA, vsg moves 0.19 V at ss from 2% to 100% of itail (sizing/converter.py)
xcascode_vin_a islow vcasc fold_vin vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcascode_vin_b islow vcasc fold_vin vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcascode_ref_a ifast vcasc fold_ref vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcascode_ref_b ifast vcasc fold_ref vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* power-down levels
* pgate high turns the sources off, vcasc low leaves the cascodes on, so the folds follow the
* outputs, which the ring core pulls to vss. the pair's sources and drains go to vss too, so
* the pair carries nothing and nothing creeps in subthreshold after en falls.
* these only hold lines, logic pfet at L = 0.25 and minimum nfets
xpark_pgate pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpark_vcasc vcasc en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_fold_vin fold_vin en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_fold_ref fold_ref en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_source_vin source_vin en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_source_ref source_ref en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
cw_sink_vin sink_vin vss 1f
cw_sink_ref sink_ref vss 1f
cw_source_vin source_vin vss 3f
cw_source_ref source_ref vss 3f
cw_fold_vin fold_vin vss 4f
cw_fold_ref fold_ref vss 4f
cw_ref_sink ref_sink vss 1f
cw_ref_mid ref_mid vss 1f
cw_pgate pgate vss 5f
cw_vcasc vcasc vss 6f
cw_bias_drain bias_drain vss 0.5f

.ends itaro_converter
