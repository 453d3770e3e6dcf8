.. ------------------------------------------------------------------------------
.. supply_rejection_alone_2.rst  record of attempt 2 at supply_rejection_alone
.. ------------------------------------------------------------------------------

Supply rejection alone, attempt 2: every nbias mirror at l=1
============================================================

Every nbias mirror (the reference, its copies in the bias block, the a
and b sinks, the band 1 step and the cancel sink) was set to L=1 at its
width, so the ratios and currents stay and the sinks' saturation voltage
falls. Node a sits at 0.28 V at ss_cold, where the L=2 sinks are at the
edge of triode.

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
tt         129.2    -0.38 + j0.40    31.2       31.1        30.8
ss_cold    131.1    -0.22 + j0.70    28.7       37.8        28.4
ss_hot     109.0    -0.23 + j0.46    31.8       36.0        31.4
ff_cold    151.4    -0.60 + j0.38    28.9       27.7        28.6
fs_hot     114.6    -0.38 + j0.44    30.7       32.6        30.4
=========  =======  ===============  =========  ==========  ==========

The least figure rose to 27.7 dB (ff_cold, 50 fF to vss), at the cost of
half the gate area of every mirror, which the spread of f0 and output_dc
depend on. The real part of e0 at ff_cold stayed at -0.60 uA.
The change was not taken into the circuit. The analysis is in the design
notes, section 7.
