Start-up cut too weak at ff
===========================

With the cut of the start-up leg on ref_n, an nfet_01v8_lvt of W = 4 um and L = 0.5 um, the
start node stayed at 0.6 V at ff, 1.98 V and 85 C, so the kick never stopped and IRING at code 8
read 32 uA instead of about 23 uA. The pmos pull-up is strongest at ff, nearly three times its
current at ss, while ref_n is lowest there because the reference current is smallest. The cut
now takes the cascode gate, which sits near 0.9 V at every corner and rises only once the sense
device conducts, and it sinks more than ten times the pull-up's current at tt, ss and ff.
