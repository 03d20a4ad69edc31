Tuning steps held too short
===========================

With VCTRL held 10 ns at each level, the last six CKOUT periods of a level still differed by up to
6.6%. VCTRL reaches the converter through the bench's 10 kOhm and the test mux, and the folded
converter settles in about 8 ns after a 0.5 V step. Each level is now held 25 ns, and the bench
fails when the last six periods of a level differ by more than 0.5%.
