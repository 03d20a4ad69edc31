Converter testbench naming the device models
============================================

The C(VIN) testbench read each saturation margin from a device parameter whose name carries the
model (``@m.xconv.xcascode_vin.msky130_fd_pr__pfet_01v8[vds]``). When the fold cascodes became
pfet_01v8_lvt, every run stopped on an invalid vector. The bench now takes each probed device's
model from the converter netlist before it writes the deck, and stops if a probed device is not in
the netlist.
