Unknown-output check in Icarus
==============================

The logic testbench reported unknown outputs on every output change, and in reset, although every output bit was 0 or 1.
Icarus Verilog 13 returns true for ``$isunknown`` of a concatenation when it is the condition of an ``if``, while the same call on a single vector works.
The testbench now reduces the outputs with ``^`` and compares the result with ``1'bx``, and it samples 10 ps after each change so that the delta cycles of an asynchronous reset are not counted.
