read_db $::env(FLOW_RESULTS)/6_final.odb
set block [ord::get_db_block]

# reference port loads
# Antenna diodes aside, the REF_CLK port must drive the gate that stops it and nothing else.
set loads {}
foreach iterm [[$block findNet ref_clk] getITerms] {
    set inst [$iterm getInst]
    set master [[$inst getMaster] getName]
    if {![string match *__diode_* $master]} {
        lappend loads "[$inst getName]/[[$iterm getMTerm] getName] ($master)"
    }
}
set gated [$block findNet ref_clk_run]
if {$gated eq "NULL"} {
    puts "Error: the routed logic has no net ref_clk_run, the output of the REF_CLK gate"
    exit 1
}
set gate NULL
foreach iterm [$gated getITerms] {
    if {[$iterm isOutputSignal]} {
        set gate [$iterm getInst]
    }
}
if {[llength $loads] != 1 || $gate eq "NULL" || ![string match "[$gate getName]/*" [lindex $loads 0]]} {
    puts "Error: the ref_clk port drives [join $loads {, }] besides its gate"
    exit 1
}
puts "ref_clk drives [lindex $loads 0] alone"

# every placed cell, fill and taps too
write_verilog $::env(FLOW_OUT)/itaro_test_routed.v
