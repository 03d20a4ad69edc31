Low-threshold tree switches bend the steps at ff
================================================

With pfet_01v8_lvt in the unit-gate tree, the range from code 0 to code 15 at ff, 1.98 V and
85 C fell to 2.96 against its minimum of 3.0, and the steps dipped at codes 4, 8 and 12. Off
switches leak nA at ff from gates held at VDD into gates held on the DAC line, and the number
of such switches changes with the code. The pmos half of each switch went back to pfet_01v8 with
L = 0.35 um, which left settle_ns at ss unchanged, and the range at ff is now 3.08.
