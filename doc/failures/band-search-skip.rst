Band search passed over the best code
=====================================

At typical on the drawn core the band search measured codes 8, 6 and 4 (881.7, 835.9 and
772.7 MHz) and chose code 4, so function_tt read 193.1 MHz at CKDIV4. Code 5 gives about 803 MHz.
The DAC's steps are smaller in codes 6 to 10 than below them, so the step seen between codes 8 and
6 predicted too large a jump. The search now takes a fourth run between the nearest measured
codes below and above the target when they are not adjacent.
