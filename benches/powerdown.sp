itaro power-down supply current with the routed logic as kit cells

.include ip/itaro_vco.spice
.include build/flow/itaro_test_routed.spice

vdd vdd 0 {vdd}
vbench vb 0 {vdd}

* inputs through kit buffers on the bench supply
ven en_src 0 0
xen_buf en_src 0 0 vb vb en sky130_fd_sc_hd__buf_1
vtest_en test_en_src 0 0
xtest_en_buf test_en_src 0 0 vb vb test_en sky130_fd_sc_hd__buf_1
* REF_CLK keeps running at 100 MHz while the macro is off
vref_clk ref_clk_src 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
xref_clk_buf ref_clk_src 0 0 vb vb ref_clk sky130_fd_sc_hd__buf_1
vwin_long win_long_src 0 0
xwin_long_buf win_long_src 0 0 vb vb win_long sky130_fd_sc_hd__buf_1
vband3 band3_src 0 {vdd}
xband3_buf band3_src 0 0 vb vb band3 sky130_fd_sc_hd__buf_1
vband2 band2_src 0 0
xband2_buf band2_src 0 0 vb vb band2 sky130_fd_sc_hd__buf_1
vband1 band1_src 0 0
xband1_buf band1_src 0 0 vb vb band1 sky130_fd_sc_hd__buf_1
vband0 band0_src 0 0
xband0_buf band0_src 0 0 vb vb band0 sky130_fd_sc_hd__buf_1

* analog inputs through their source resistance
vvctrl vctrl_src 0 0.9
rvctrl vctrl_src vctrl 10k
vvref vref_src 0 0.9
rvref vref_src vref 1k
vvtlo vtlo_src 0 0.4
rvtlo vtlo_src vtlo 1k
vvthi vthi_src 0 1.4
rvthi vthi_src vthi 1k

xvco vdd 0 en band3 band2 band1 band0 vctrl vref vtlo vthi test_en win_long ref_clk ckout ckdiv2 ckdiv4
+ count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 valid phase itaro_vco

* loads
xload_ckout ckout 0 0 vb vb ckout_b sky130_fd_sc_hd__inv_4
cload_ckout ckout 0 20f
xload_ckdiv2 ckdiv2 0 0 vb vb ckdiv2_b sky130_fd_sc_hd__inv_2
cload_ckdiv2 ckdiv2 0 10f
xload_ckdiv4 ckdiv4 0 0 vb vb ckdiv4_b sky130_fd_sc_hd__inv_2
cload_ckdiv4 ckdiv4 0 10f

.control
set num_threads=1
save i(vdd)
* ten REF_CLK periods at the end of a 400 ns transient, after every node has come to rest
tran 0.5n 400n 290n
meas tran idd_avg avg i(vdd) from=300n to=400n
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
