set liberty $::env(LOGIC_LIBERTY)
set rtl $::env(LOGIC_RTL)
set out $::env(LOGIC_OUT)

# multi-supply, probe and delay cells have no place in this single-rail block
set avoid {-dont_use *lpflow* -dont_use *probe* -dont_use *dlygate* -dont_use *dlymetal* -dont_use *clkdlybuf*}

yosys read_liberty -lib $liberty
yosys read_verilog -sv $rtl
yosys hierarchy -check -top itaro_test
yosys synth -top itaro_test -flatten

# mapping
yosys dfflibmap -liberty $liberty {*}$avoid
yosys abc -liberty $liberty {*}$avoid
yosys opt_clean -purge
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys insbuf -buf sky130_fd_sc_hd__buf_1 A X
yosys opt_clean -purge

# checks
yosys check -assert -mapped
yosys tee -o $out.stat stat -liberty $liberty

yosys write_json $out.json
yosys write_verilog -noattr -noexpr $out.v
