Top of f(C) compressed at the slow corner
=========================================

After the re-size, the extracted ring's f(C) rose only 3.4% from C = 0.5 to 0.9 at ss, 1.62 V,
-40 C, against 7.4% from 0.1 to 0.5, so the span above f(VREF) fell short of tuning_high's need.
The mixer's 2 um pmos switches could not pass the fast half's full weight (about 160 uA at C = 0.9)
at that corner's low overdrive. The pmos switches are now 4 um, and the nmos halves were lowered
from 22 to 18 times the input current so that the slow half no longer holds z as long against the
fast half. f(0.95) over f(0.05) rose from 1.13 to 1.18 at ss, and z still falls at least 53 ps
ahead of d at ff with C = 0.1.
