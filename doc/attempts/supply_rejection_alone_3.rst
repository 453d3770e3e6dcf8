.. ------------------------------------------------------------------------------
.. supply_rejection_alone_3.rst  record of attempt 3 at supply_rejection_alone
.. ------------------------------------------------------------------------------

Supply rejection alone, attempt 3: attempts 1 and 2 together
============================================================

The matched sinks of attempt 1 with every nbias mirror at L=1 as in
attempt 2, the two added a-sink fingers included.

The attempt was run on 2026-12-24 on a copy of the psrr bench's netlist
(single-section arrangement, code 0, 20 uA and 20 mV tones at f0) with the
extracted core and the schematic bias block and output mirror of the
landing, edited as stated. The edited netlists are not kept. The columns
give f0, the section's own error referred to its input (e0, for the 20 mV
tone), and the supply rejection with an ideal source and with 50 fF from
in to vss or to vdd. The last two are summed from e0 and the current the
capacitance draws at the ideal source's f0, which read within 0.7 dB of the
bench's own figures on the unchanged netlist.

The figures of the landing's netlist are given first, for comparison.

=========  =======  ===============  =========  ==========  ==========
Corner     f0 MHz   e0 (uA)          Ideal dB   50 fF vss   50 fF vdd
=========  =======  ===============  =========  ==========  ==========
tt         129.1    -0.32 + j0.27    33.6       30.1        33.1
ss_cold    130.4    -0.15 + j1.05    25.5       36.1        25.2
ss_hot     108.6    -0.18 + j0.49    31.7       37.6        31.3
ff_cold    151.2    -0.52 + j0.19    31.2       26.8        30.8
fs_hot     114.4    -0.32 + j0.37    32.2       32.5        31.7
=========  =======  ===============  =========  ==========  ==========

The figures with the change are given below.

=========  =======  ===============  =========  ==========  ==========
Corner     f0 MHz   e0 (uA)          Ideal dB   50 fF vss   50 fF vdd
=========  =======  ===============  =========  ==========  ==========
tt         129.7    -0.51 + j0.24    31.1       28.4        30.7
ss_cold    131.7    -0.44 + j0.47    29.8       31.0        29.3
ss_hot     109.4    -0.37 + j0.29    32.5       31.4        32.1
ff_cold    152.0    -0.73 + j0.22    28.3       25.8        28.0
fs_hot     115.2    -0.51 + j0.27    30.9       29.4        30.4
=========  =======  ===============  =========  ==========  ==========

The spread of the imaginary part was the least of the three (+j0.22 to
+j0.47 uA), but the real part grew to -0.73 uA at ff_cold, and the least
figure is 25.8 dB there with 50 fF to vss.
The change was not taken into the circuit. The analysis is in the design
notes, section 7.
