# timing repair on the built tree
set ::clock_tree_built 1
read_sdc $::env(ITARO_SDC)
repair_timing_helper
detailed_placement

# The REF_CLK port net is released for the antenna diode that routing may add to it. Port buffering
# and the tree are behind it, later repairs leave its unconstrained path alone, and run.sh checks
# the port's loads on the routed result.
unset_dont_touch [get_nets ref_clk]
