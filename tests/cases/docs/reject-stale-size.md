<!-- expect: the sizing table has -->
# A stage array quoted at the size of an earlier sizing

The short form benches `pa_ce2_output` (sizing table ce2 output: 1x12 Nx=4) and the compiler's 1x8.
