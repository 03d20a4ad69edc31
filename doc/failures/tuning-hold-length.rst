Tuning levels not settled at the corners
========================================

Once each level had to prove that it settled (its last eight periods within 0.1% of the eight
before), the staircase with 40 ns holds gave no value at ss and ff. The first level, which starts
with the bias and converter still waking, drifted 0.27% at ss and 0.20% at ff, and at ss the
levels near 0.8 V drifted up to 0.12%, where the drawn ring's larger mixer devices load the
converter's outputs. The first level is now held 80 ns and every other level 50 ns, and every
level at the three corners passes.
