.. ------------------------------------------------------------------------------
.. supply_rejection_alone_4.rst  record of attempt 4 at supply_rejection_alone
.. ------------------------------------------------------------------------------

Supply rejection alone, attempt 4: filtered sink gates and matched sinks
========================================================================

The attempt takes the candidate of the design notes, section 7.4, into the
drawn blocks and adds a balance of the real part. Its final form is:

- Every nbias mirror at L=1 in place of L=2, at the same widths.
- The gates of the a sink, the b sink and the cancel sink each on their own
  copy of nbias, low-passed by an nfet in triode (W=2 L=0.5, gate on vdd)
  and four W=20 L=10 gate capacitors (about 6 pF).
- About 5 pF more on ncasc, and the nbias bypass cut from about 20 pF to
  about 5 pF, which the filters no longer need.
- The a sink made the cancel sink's twin (15 units), with a PMOS source
  of 2.3 units from the pcasc line into a, so that MF keeps its current.
- A trim at out: 8 fF to vss (MIM), and an nfet to vss (W=0.42 L=7, gate
  on vdd) behind a 0.24 pF MIM, 14.8 uS at tt and 9.1 to 23.3 uS over
  the corners of CI (margins bench, schematic).
- Estimated wire loads on the nets between the drawn blocks in the top
  level (10 fF on in, 20 fF on out, 40 fF on nbias, 15 fF on ncasc and
  pcasc, 5 fF on each select line, all to vss).

The figures below come from the whole run of 2026-12-25 (`make test` in the
project, psrr bench at code 0, core, bias block and output mirror extracted,
top-level wire loads in place). The e0 column is the section's own error for
the 20 mV tone, referred to its input, from copies of that run's netlists
with an ideal source (not kept). The landing's figures (whole run of
2026-12-24) are given first, for comparison.

=========  =======  ===============  =========  ==========  ==========
Corner     f0 MHz   e0 (uA)          Ideal dB   50 fF vss   50 fF vdd
=========  =======  ===============  =========  ==========  ==========
tt         128.0    -0.39 + j0.60    29.0       33.2        28.9
ss_cold    128.8    -0.25 + j1.39    23.0       30.0        23.0
ss_hot     107.5    -0.25 + j0.78    27.8       37.4        27.7
ff_cold    149.7    -0.58 + j0.57    27.8       29.2        27.8
fs_hot     112.5    -0.39 + j0.66    28.3       34.0        28.3
=========  =======  ===============  =========  ==========  ==========

The figures with the change are given below.

=========  =======  ===============  =========  ==========  ==========
Corner     f0 MHz   e0 (uA)          Ideal dB   50 fF vss   50 fF vdd
=========  =======  ===============  =========  ==========  ==========
tt         128.2    -0.03 + j0.45    33.0       34.8        33.0
ss_cold    130.2    +0.10 + j0.49    32.1       35.1        32.1
ss_hot     108.1    +0.01 + j0.42    33.5       37.7        33.5
ff_cold    150.0    -0.09 + j0.50    31.9       32.8        31.9
fs_hot     113.0    -0.13 + j0.38    34.0       34.9        34.0
=========  =======  ===============  =========  ==========  ==========

The row is met at every corner of CI, least 31.86 dB at ff_cold with
50 fF to vdd. The ten fixed-seed mismatch samples of the row
supply_rejection_alone_mismatch, with every kit device varied, give the
figures below (same run).

======  ==========  ==========  ==========  ==========
Sample  tt vss dB   tt vdd dB   ff vss dB   ff vdd dB
======  ==========  ==========  ==========  ==========
1       34.28       33.19       32.25       31.94
2       34.39       33.18       32.35       32.04
3       34.60       33.23       32.64       32.12
4       34.84       32.99       32.76       32.01
5       34.92       32.79       32.91       31.61
6       34.72       32.74       32.65       31.55
7       35.11       32.75       33.09       31.67
8       35.08       32.91       33.08       31.83
9       35.22       32.74       33.20       31.64
10      34.81       32.81       32.69       31.77
======  ==========  ==========  ==========  ==========

The least sample reads 31.55 dB (ff_cold, sample 6), 0.31 dB under the
nominal figure, so the balance holds under mismatch. The steps that led to
this form, and what each one gave, are in the design notes, section 9.
