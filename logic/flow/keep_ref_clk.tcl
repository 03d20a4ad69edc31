# unbuffered reference
# A buffer between the REF_CLK port and its gate would toggle at 100 MHz while the macro is off,
# which alone costs the power-down budget, so the net is kept from port buffering and repair.
set_dont_touch [get_nets ref_clk]
