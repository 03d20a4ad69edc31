Mixer weights lost after wake
=============================

After EN rose, the ring tuned over less than 1 MHz for C from 0.05 to 0.95, although it tuned
from a DC start. The receiving pfet diodes were opened in power-down by an nfet switch, and their
gate lines were clamped to VSS. On wake the nfet had to pull the gate up to about VDD - 0.6 V as a
source follower and never got there, so the mixer's pfet sources stayed fully on. Those diodes now
stay closed and their lines are clamped to VDD, the off rail, while the nmos diodes, whose lines
are clamped on, are still opened.
