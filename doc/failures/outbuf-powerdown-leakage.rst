Output buffer power-down leakage
================================

With EN low at ff, 1.98 V, 85 C, the output buffer alone drew 585 nA against its 100 nA budget.
Its pfets were L = 0.15 um, and about nine of them sat off with the full supply across them, at
57 nA per um. Every pfet of the buffer is now L = 0.18 um, which leaks 1.4 nA per um there, and
the CKOUT driver was resized for its slower pull-up. The buffer draws 10 nA in power-down and
still divides correctly up to 1.2 GHz at ss, 1.62 V, -40 C.
