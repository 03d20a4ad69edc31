Low-threshold copy leaked in power-down
=======================================

With EN low the bias drew 21 nA at ff, 1.98 V and 85 C, against its budget of 30 nA. The copy of
the sense device that biases the buffer cascode is a pfet_01v8_lvt whose source is the top of
the resistor, which the power-down clamp on the sense node holds at VDD, while its drain sits on
the clamped cascode gate. A low-threshold pmos with the full supply across it leaks even with
its gate at its source. A pfet_01v8 switch now opens the copy's source in power-down, like the
nfet switch under the follower, and the power-down current at ff is 0.8 nA.
