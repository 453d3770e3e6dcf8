.. ------------------------------------------------------------------------------
.. supply_rejection_alone_1.rst  record of attempt 1 at supply_rejection_alone
.. ------------------------------------------------------------------------------

Supply rejection alone, attempt 1: matched sinks
================================================

The a sink was made equal to the cancel sink (15 reference units, two
more W=10 L=2 fingers), and a 2.5-unit PMOS current source from the pcasc
line (W=15 L=1) feeds 50 uA into a, so that MF keeps its current. Both
sinks then sit at the same VDS with the same size, and their supply
currents should cancel at every corner.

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
tt         129.6    -0.41 + j0.09    33.5       27.7        33.0
ss_cold    130.9    -0.37 + j0.73    27.8       34.0        27.3
ss_hot     109.0    -0.31 + j0.29    33.5       32.0        32.9
ff_cold    151.8    -0.61 + j0.02    30.4       25.1        30.0
fs_hot     114.9    -0.43 + j0.17    32.7       29.2        32.2
=========  =======  ===============  =========  ==========  ==========

The imaginary part of e0 narrowed, but the real part stayed at -0.31 to
-0.61 uA, and the least figure is 25.1 dB at ff_cold with 50 fF to vss.
The change was not taken into the circuit. The analysis is in the design
notes, section 7.
