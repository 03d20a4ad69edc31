Ring core bench lost its first two frequencies
==============================================

The first run of the ring core bench printed f_high_mhz only, with "no such variable" for f_mid
and f_low and no tuning ratio. Each tran after alterparam and reset opens a new plot, and vectors
made with let in the previous plot are out of reach. The bench now prints each frequency right
after its run and keeps it in a control variable for the ratio. The same bench first measured
rises 20 to 40 in 110 ns, which the extracted core at 2.8 ns a period does not reach; it now
measures rises 10 to 30 in 130 ns.
