Tap and fill cells missing from the routed netlist
==================================================

The stock flow's final Verilog leaves out the tap, decap and fill cells, so a power-down run on
it would miss their leakage. The flow script writes its own netlist from the final database,
with every placed cell, and the conversion to kit cells for ngspice keeps each cell that has
devices and leaves out those whose kit subcircuit holds none.
