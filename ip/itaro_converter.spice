.subckt itaro_converter vdd vss en tsel1 tsel0 vctrl vtlo vthi vref itail ifast islow

* enable complement
* logic pfet at L = 0.25, since L = 0.15 leaks 37 nA at ff 85 C (sizing/converter.py)
xen_p en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum logic nfet
xen_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* select inputs
* logic pfet at L = 0.25 for ff leakage
xtsel1_p tsel1_n tsel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum logic nfet
xtsel1_n tsel1_n tsel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* logic pfet at L = 0.25 for ff leakage
xtsel0_p tsel0_n tsel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum logic nfet
xtsel0_n tsel0_n tsel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vtlo on 01
* logic pfet at L = 0.25 for ff leakage
xlow_pa sel_low_n tsel1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* logic pfet at L = 0.25 for ff leakage
xlow_pb sel_low_n tsel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum logic nfet
xlow_na sel_low_n tsel1_n stack_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum logic nfet
xlow_nb stack_low tsel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* logic pfet at L = 0.25 for ff leakage
xlow_pi sel_low sel_low_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum logic nfet
xlow_ni sel_low sel_low_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vthi on 10
* logic pfet at L = 0.25 for ff leakage
xhigh_pa sel_high_n tsel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* logic pfet at L = 0.25 for ff leakage
xhigh_pb sel_high_n tsel0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum logic nfet
xhigh_na sel_high_n tsel1 stack_high vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum logic nfet
xhigh_nb stack_high tsel0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* logic pfet at L = 0.25 for ff leakage
xhigh_pi sel_high sel_high_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum logic nfet
xhigh_ni sel_high sel_high_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vctrl on 00 and 11
* logic pfet at L = 0.25 for ff leakage
xctrl_pa sel_ctrl_n sel_low_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* logic pfet at L = 0.25 for ff leakage
xctrl_pb sel_ctrl_n sel_high_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum logic nfet
xctrl_na sel_ctrl_n sel_low_n stack_ctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum logic nfet
xctrl_nb stack_ctrl sel_high_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* logic pfet at L = 0.25 for ff leakage
xctrl_pi sel_ctrl sel_ctrl_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum logic nfet
xctrl_ni sel_ctrl sel_ctrl_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* test mux
* 9.9 kOhm at 0.86 V at ss 1.62 V -40 C with its pfet (sizing/converter.py)
xmux_ctrl_n vin sel_ctrl vctrl vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
* 9.9 kOhm at 0.86 V at ss 1.62 V -40 C with its nfet
xmux_ctrl_p vin sel_ctrl_n vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18
* same gate as the vctrl path so that every input loads vin alike
xmux_low_n vin sel_low vtlo vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
* same gate as the vctrl path
xmux_low_p vin sel_low_n vtlo vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18
* same gate as the vctrl path
xmux_high_n vin sel_high vthi vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
* same gate as the vctrl path
xmux_high_p vin sel_high_n vthi vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18

* input diode
* the W = 2 L = 0.5 input diode as two W = 1 units, so that each tail copies one
xdiode_a diode_top itail vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second unit finger of the input diode
xdiode_b diode_top itail vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the cascode copies the pair at balance from vref, so the diode's drain sits at the tails' own
* 0.33 V at every corner and the mirror ratio holds (sizing/converter.py)
* a copy of the pair device carrying itail / 2
xcascode_a itail vref diode_top vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* second copy of the pair device
xcascode_b itail vref diode_top vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* tail line, opened from the diode and clamped to vss while en is low
* carries no current, so a minimum low-threshold gate
xgate_n tail en itail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* carries no current, minimum low-threshold pfet
xgate_p tail en_n itail vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clamp only holds a gate line, minimum size
xclamp tail en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tails, itail / 2 each
* one unit of the input diode
xtail_fast source_fast tail vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* one unit of the input diode
xtail_slow source_slow tail vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* degenerated pair
* gm/id = 21.4 at 10 uA near weak inversion, low vgs keeps tail headroom at vin = 0.4 V (sizing/converter.py)
xfast ifast vin source_fast vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* matches the vin side
xslow islow vref source_slow vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 17.5 kOhm, the tail on the vin side keeps 85% of its current at vin = 0.4 V (sizing/converter.py)
xdegen source_fast source_slow vss sky130_fd_pr__res_high_po w=0.69 l=35.9

* sources parked at vdd while en is low
* with the tails off alone, the pair would charge its sources in subthreshold for microseconds,
* which reads as supply current long after en falls
* logic pfet at L = 0.25 for ff leakage, off while running
xpark_fast source_fast en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* logic pfet at L = 0.25 for ff leakage, off while running
xpark_slow source_slow en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire loads
cw_en_n en_n vss 2f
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
cw_vin vin vss 6f
cw_diode_top diode_top vss 1f
cw_tail tail vss 3f
cw_source_fast source_fast vss 3f
cw_source_slow source_slow vss 3f

.ends itaro_converter
