Bias held at a false stable point at ss
=======================================

The first start-up leg injected current from loop_p into loop_n. At ss, 1.62 V and -40 C the
schematic settled with IRING near 0.5 uA instead of 18 uA, both after the EN edge and after the
supply ramp. While the start node was high the injector joined the two loop gates, and at that
low loop current the cut mirror could not outrun the pull-up, so the joined loop was a stable
point. The kick now runs from the DAC line into the pair diode and a second device pulls loop_p
towards vss, so no device joins loop_p and loop_n.
