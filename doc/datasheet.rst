.. ------------------------------------------------------------------------------
.. datasheet.rst  bandpass biquad datasheet
.. ------------------------------------------------------------------------------

waif-biquad datasheet
=====================

1. Description
--------------

waif-biquad is a second-order current-mode bandpass filter for an IF strip in
SKY130. A PMOS (MP) and one of six selectable NMOS devices (MF1 to MF6) form a
gyrator resonator, and one MIM capacitor (CF) across the selected MF's gate
and source dominates C_ab. A 3-bit code selects the band at a fixed bias
current, so tuning comes from the gm of the selected MF. While band 1 is
selected, a current step of about 60 uA from vdd into the input node lowers
MF1's current, which keeps MP out of triode when hot and separates band 1
from band 2. The output is a cascoded copy of 13/12 of MP's drain current,
balanced by a sink of 13/12 of the b sink, so that two sections in cascade
keep their peak gain near 0 dB (section 11). Every sink whose drain follows the supply
takes its gate from its own low-passed copy of the nbias line, and a small
trim network at the output balances the section's own supply current, so one
section keeps 30 dB of supply rejection by itself (section 6.1). The circuit
has no op-amp, no current conveyor and no resistor.

The blocks and their signals are shown below.

::

    iref ---> [bias] ---nbias, ncasc, pcasc---+--------------------------+
                                              |                          |
    in -----> a --+--> [core] <---------------+              [outmirror] ---> out
                  |     MP, MF1..MF6, CF, C_a, sinks              ^
                  |     [switches] inside the core                |
                  +-----------------------------------------------+  (gate line a)
    code2..0 --> [decoder] --sel1..sel6--> [switches]

The response of the core follows

::

    D(s) = s^2 (C_a (C_ab + C_b) + C_ab C_b - C_ab C_t)
         + s (gm_p C_ab + gm_f (C_b - C_t) + g_a (C_ab + C_b) + g_b (C_a + C_ab))
         + gm_p gm_f + g_b (g_a + gm_f)

where C_t is MP's gate-to-drain transcapacitance as the two-port gives it,
and g_a and g_b are the conductances of nodes a and b. The Python model
(model/biquad.py) evaluates this with the output mirror and the neighbouring
sections, from block runs at the same corner (section 5).

The core (MF bank, switches and drivers, CF, C_a, MP and the sinks), the
bias block and the output mirror are drawn, and every analog bench simulates
their extracted netlists. The decoder is a netlist of the kit's standard
cells and stays schematic.

2. Pins and operating conditions
--------------------------------

The top level (cells/biquad.spice) has the pins below.

===========  =========  ======================================================
Pin          Direction  Description
===========  =========  ======================================================
in           input      signal current into node a
out          output     bandpass output current into the next stage
iref         input      20 uA reference current from vdd
code2..0     input      band code, 0 is the highest band, 6 and 7 select MF1
vdd          supply     1.62 to 1.98 V
vss          supply     ground
===========  =========  ======================================================

The IP is specified over the conditions below.

=====================  ==================================================
Quantity               Value
=====================  ==================================================
Supply                 1.62 to 1.98 V
Temperature            -20 to 85 C
Reference current      20 uA from vdd into iref
Input                  current into in, from the output of a like section
Load                   the input of an identical section
Band change time       100 ns, code edge to output within 0.2 uA of final
=====================  ==================================================

The band code selects the devices below. The f0 column comes from the ac
bench at tt on the extracted blocks, in the whole run of 2026-12-25.

=====  ===========  ==============  ===========
Code   Selected     MF units        f0 at tt
=====  ===========  ==============  ===========
0      MF6          16              127.3 MHz
1      MF5          6               117.6 MHz
2      MF4          4               110.5 MHz
3      MF3          3               104.6 MHz
4      MF2          2                95.4 MHz
5      MF1          2 and the step   88.4 MHz
6, 7   MF1          2 and the step  as code 5
=====  ===========  ==============  ===========

3. Results
----------

3.1 Sign-off table
~~~~~~~~~~~~~~~~~~

The table below is the one that `signoff run signoff/biquad.toml` writes for
datasheets, copied by `make readme` from the whole run of 2026-12-25 (`make
test`). Every analog row simulates the extracted core in the section under
test and in its preceding and load sections, with the extracted bias block
and output mirror, the estimated wire loads between them and the decoder's
kit cells. Because
the decoder has no layout, signoff reads "on the schematic" for every row of
this configuration. The model
rows compare the model with those transistors, and the logic rows come from
Icarus and the stock OpenROAD flow (section 7). Corners are tt (1.80 V,
27 C), ss_cold (1.62 V, -20 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V,
-20 C), and fs_hot (1.62 V, 85 C), the worst crossing for MP's headroom.

.. results table: generated by `make readme`, do not edit

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - top-band f0 (code 0), extracted core
     - at least 90
     - 107.38
     - MHz
     - ss_hot
     - 107.38
     - 148.76
     - met on the schematic
   * - f0 of code 0 over f0 of code 5
     - at least 1.25
     - 1.4156
     - 
     - ff_cold
     - 1.4156
     - 1.4491
     - met on the schematic
   * - smallest fall of f0 from one code to the next, codes 0 to 5
     - at least 0.1
     - 5.0252
     - %
     - ff_cold
     - 5.0252
     - 9.1122
     - met on the schematic
   * - top-band f0 sigma over mean, no trim, mismatch at typical
     - at most 0.02
     - 0.014756
     - 
     - tt, sigma/mean of 30 samples
     - 0.014756
     - 0.014756
     - met on the schematic
   * - THD at f0, 20 uA peak input, code 0
     - at most 3
     - 2.8231
     - %
     - ff_cold
     - 2.5479
     - 2.8231
     - met on the schematic
   * - THD at f0, 20 uA peak input, code 5
     - at most 3
     - 1.9576
     - %
     - ff_cold
     - 1.6503
     - 1.9576
     - met on the schematic
   * - output from a 20 uA input tone over output from a 20 mV supply tone, both at f0, code 0, extracted core
     - at least 30
     - 47.374
     - dB
     - ss_cold
     - 47.374
     - 59.901
     - met on the schematic
   * - whole circuit, idle, taken from a transient after start-up
     - at most 2
     - 1.7949
     - mW
     - tt
     - 1.7949
     - 1.7949
     - met on the schematic
   * - least Q over codes 0 to 5
     - at least 1.5
     - 1.3619
     - 
     - ss_hot
     - 1.3619
     - 2.2881
     - missed on the schematic (stretch)
   * - greatest Q over codes 0 to 5
     - at most 4
     - 2.2881
     - 
     - ff_cold
     - 1.3619
     - 2.2881
     - met on the schematic (stretch)
   * - codes whose band is the one selected, of 8
     - at least 8
     - 8
     - 
     - tt
     - 8
     - 8
     - met on the schematic
   * - worst distance of the peak gain from 0 dB, codes 0 and 5
     - at most 2
     - 0.63045
     - dB
     - ss_cold
     - 0.053574
     - 0.63045
     - met on the schematic
   * - time for the output to ring down to 1% of a 20 uA input step, codes 0 and 5
     - at most 150
     - 25.159
     - ns
     - fs_hot
     - 17.15
     - 25.159
     - met on the schematic
   * - time from the supply ramp's end until the supply current is within 1% of its final value
     - at most 2
     - 0.82549
     - us
     - ss_cold
     - 0.49204
     - 0.82549
     - met on the schematic
   * - model top-band f0 against the transistors at the same corner
     - at most 5
     - 1.3708
     - %
     - ss_cold
     - 1.1522
     - 1.3708
     - met on the schematic
   * - self-checking bench failures against the decoder's model
     - at most 0
     - 0
     - 
     - tt
     - 0
     - 0
     - met
   * - outputs unknown after power-up with a defined code
     - at most 0
     - 0
     - 
     - tt
     - 0
     - 0
     - met
   * - worst setup slack of the routed decoder
     - at least 0
     - 8.4076
     - ns
     - tt
     - 8.4076
     - 8.4076
     - met
   * - worst hold slack of the routed decoder
     - at least 0
     - 0.3955
     - ns
     - tt
     - 0.3955
     - 0.3955
     - met
   * - routing violations of the decoder
     - at most 0
     - 0
     - 
     - tt
     - 0
     - 0
     - met
   * - output DC current into the next section, codes 0 and 5
     - at least -9, at most 9
     - 5.3881
     - uA
     - fs_hot
     - -5.1106
     - 5.3881
     - met on the schematic
   * - supply rejection with the tone on the IP's own supply only, code 0
     - at least 30
     - 8.1838
     - dB
     - ss_cold
     - 8.1838
     - 10.603
     - missed on the schematic (stretch)
   * - supply rejection of one section driven by a current source with 50 fF to vss or to vdd, code 0
     - at least 30
     - 32.345
     - dB
     - ss_cold
     - 32.345
     - 37.27
     - met on the schematic
   * - supply_rejection_alone in ten fixed-seed mismatch samples, every sample judged
     - at least 30
     - 31.882
     - dB
     - ff_cold sample 6
     - 31.882
     - 34.999
     - met on the schematic
   * - smallest step of f0 between adjacent codes, codes 0 to 5
     - at least 5
     - 5.0252
     - %
     - ff_cold
     - 5.0252
     - 9.1122
     - met on the schematic (stretch)

.. end of results table

3.2 Bands over the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. include:: f0_corners.rst

.. image:: f0_corners.png

The response of every code at tt is drawn below (ac bench, extracted blocks,
whole run of 2026-12-25).

.. image:: response_tt.png

3.3 Crossings
~~~~~~~~~~~~~

Every bench was run once at eight crossings of the specification's ranges
(`make crossings`), with the saturation margin of every biased device on the
schematic. The full record is the crossing record (Crossing runs, sections 1
and 2).

.. include:: crossing_summary.rst

4. Linearity
------------

THD at f0 rises in proportion to the input amplitude. The record THD against
input amplitude (`make thd-sweep`, 2026-12-25, extracted blocks, tt and
ff_cold) gives the figures below, with the worst of the two corners.

===============  ==========================  ==========================
Amplitude, peak  THD, code 0 (tt / ff_cold)  THD, code 5 (tt / ff_cold)
===============  ==========================  ==========================
5 uA             0.69 / 0.73%                0.46 / 0.50%
20 uA            2.69 / 2.82%                1.80 / 1.96%
50 uA            6.63 / 6.95%                4.48 / 4.86%
===============  ==========================  ==========================

THD stays within 3% up to 20 uA at code 0 and up to 30 uA at code 5. The
published design gives 1.2% at 50 uA (section 8).

The distortion is almost all second harmonic, from the square law of MF and
MP, which the single-ended core does not cancel. The thd bench's Fourier
table at 20 uA gives the split below (whole run of 2026-12-25, `make test`,
extracted core, bias block and output mirror).

=================  ==========  ==========  ==========
Corner and code    HD2         HD3         THD
=================  ==========  ==========  ==========
tt, code 0         2.69%       0.063%      2.69%
tt, code 5         1.80%       0.030%      1.80%
ff_cold, code 0    2.82%       0.067%      2.82%
ff_cold, code 5    1.96%       0.034%      1.96%
=================  ==========  ==========  ==========

A following stage that is sensitive to even-order products (a mixer, for
example) sees the HD2 figure, and one that is not sees about 0.07%.

.. image:: thd_amplitude.png

5. Model and noise
------------------

The model bench (`make model`, and in every whole run at each corner)
simulates the core with its output mirror as a three-port (a, b, out) held at
its operating point, at every code and with iref, vdd, temperature and the
MF and MP currents moved, then the whole filter's ac in its fixture and
.noise at code 0. The model takes every element from those block runs, so it
follows the corner. Its f0 reads 1.2 to 1.4% high because it freezes the
elements at f0. The mismatch term rests on Pelgrom's law with the kit's
threshold matching constants and reads 1.15% at tt against 1.48% from the
mismatch bench. Noise is channel noise 4kT gamma gm of MF, MP, the copy, the
sinks and the source into a of three sections, with gamma of 2 for the nfets
and 1 for the pfets (the kit's thermal noise model at tt). The model leaves
out 1/f noise (about 2% of the noise power at f0), the switches' channel
resistance, the bias lines, the sink gate filters, the trim network and the
top level's estimated wire loads (10 fF at in and 20 fF at out), because its
block runs hold the core and output mirror without the top-level wiring.

.. include:: model_table.rst

The output noise density at code 0 is drawn below (model bench, tt,
extracted blocks, whole run of 2026-12-25).

.. image:: noise_tt.png

6. Supply, band change, reference current and start-up
-------------------------------------------------------

6.1 Supply rejection
~~~~~~~~~~~~~~~~~~~~

The specification's figure is taken in the arrangement of a strip, in which
the section under test is driven by an identical preceding section and loaded
by an identical section, all three on one vdd that carries the 20 mV tone.
The supply currents of adjacent sections then largely cancel at f0. A
section with no such neighbour must hold its own supply current, because
node a follows vdd by design, so every vss-referenced admittance at a, b and
out turns the tone into signal current. Each sink whose drain follows vdd
therefore takes its gate from its own filtered copy of nbias, the a sink
matches the cancel sink, and a trim network at out (about 7 fF, and 15 uS
through 0.24 pF) sets what remains near half the current that 50 fF at in
draws, in quadrature (design notes, section 9). The figures below name
their arrangement, all at code 0 and f0 over the five corners of the whole
run of 2026-12-25 (`make test`, extracted core, bias block and output
mirror, estimated wire loads between them).

=============================================================  ================  ==================================
Arrangement                                                    Figure            Bench figure
=============================================================  ================  ==================================
Strip: tone on the shared vdd, preceding and load sections     47.4 to 59.9 dB   psrr_db (row supply_rejection)
Strip: tone on the IP's own supply only, neighbours quiet      8.2 to 10.6 dB    psrr_ip_db (stretch row)
One section, ideal current source at in                        32.4 to 34.4 dB   psrr_ideal_db (record)
One section, current source with 50 fF from in to vss          32.4 to 37.3 dB   psrr_alone_db (row)
One section, current source with 50 fF from in to vdd          32.3 to 34.4 dB   psrr_alone_db (row)
=============================================================  ================  ==================================

The row supply_rejection_alone is met at every corner, least 32.35 dB at
ss_cold with 50 fF to vdd, and in every one of ten fixed-seed mismatch
samples at tt and ff_cold (31.88 dB at least). Over the eight crossings
(crossing run of 2026-12-25, same netlists) the worse of the two sources
reads 30.80 dB (sf_cold) to 34.28 dB. The record Supply rejection against
the source (`make psrr-sources`, 2026-12-25, from the psrr runs of the whole
run above) gives one section at tt and at ss_cold, the corner of the least
figure, with 0 to 200 fF to either rail and with an identical preceding
section on a quiet supply. The balance is set for the estimated 20 fF of
wire at out (design notes, sections 9.7 and 10.3).
The rule for the source that follows is:

- A section driven directly by a current source keeps 30 dB at tt and
  ss_cold with up to 50 fF from in to vss, and with up to 200 fF from in
  to vdd. With 100 fF to vss it reads 24.6 dB at tt. Values between 50
  and 100 fF were not swept.
- A section driven by an identical section on the same vdd (the strip
  arrangement) keeps 47.4 dB or more at the corners of CI and 43.6 dB or
  more at the crossings.
- An identical preceding section on a separate, quiet supply gives 14.9 to
  16.4 dB, so the first section and its source must share the supply
  branch, as the sections of a channel do.
- A supply tone that reaches the IP but not its neighbours is rejected by
  only 8.2 to 10.6 dB, so the IP and its neighbours must share one supply
  branch.

6.2 Band change
~~~~~~~~~~~~~~~

A band change is a mode change. The step bench moves the code pins from 0 to
5 through 1 kOhm with 0.2 ns edges and no input. The output then moves by up
to 170 uA about its new value at tt (204 uA at ff_cold), which the next
section receives, and settles to within 0.2 uA (1% of a 20 uA step) 76.2 ns
after the edge (tt, extracted blocks, whole run of 2026-12-25). Over the
crossings it settles in 50 to 72 ns, with peaks of 141 to 204 uA (crossing
run of 2026-12-25). The
datasheet states 100 ns, and the decoder's timing is set from it
(section 7).

6.3 Reference current
~~~~~~~~~~~~~~~~~~~~~

f0 follows iref, because every sink is a copy of it. The record Band against
reference current (`make iref-sweep`, 2026-12-25, extracted blocks, tt) gives
the figures below, with iref set in the section and both neighbours.

=========  =========  =========  =========  =========  =========  =========
iref       Code 0     Code 1     Code 2     Code 3     Code 4     Code 5
=========  =========  =========  =========  =========  =========  =========
16 uA      109.5      102.6      97.1       92.4       85.0       78.4
20 uA      127.3      117.6      110.5      104.6      95.4       88.4
24 uA      143.4      130.8      122.2      115.1      104.3      97.2
=========  =========  =========  =========  =========  =========  =========

f0 moves by 20 to 27% for a 40% change of iref, while Q moves by at most
0.07 and the peak gain stays within 0.3 dB of 0 dB. The model's budget gives
+3.3% of f0 for +5% of iref at tt (section 5). By that budget, an iref of
20 uA +-5% keeps the top band above 90 MHz at every corner of the whole run.

.. image:: f0_iref.png

6.4 Start-up
~~~~~~~~~~~~

The startup bench ramps vdd from 0 in 1 us with iref and the code applied.
The supply current is within 1% of its final value at most 0.83 us after the
ramp's end at every corner (ss_cold, whole run of 2026-12-25, extracted
blocks), and at most 1.02 us at the crossings (fs_cold, where the sink gate
filters are slowest; crossing run of 2026-12-25). The IP draws 1.79 mW at
tt, idle.

7. Decoder
----------

The decoder (rtl/decoder.sv) maps code 0 to sel6 through code 5 to sel1, and
codes 6 and 7 to sel1. The analog runs use cells/decoder.spice, the Yosys
netlist of six sky130_fd_sc_hd cells (o21a_1, three nor3b_1, and3b_1,
nor3_1; 43.8 um^2), written by synth/build_decoder.sh and instantiated as the
kit's own cell netlists, whose transistors include the kit's
sky130_fd_pr__pfet_01v8_hvt. The stock OpenROAD flow synthesises the RTL
again, with and3b_2 in place of and3b_1 and a clkdlybuf4s15_1 on each of the
nine ports.

The self-checking bench (tb/decoder_tb.sv) holds a reference model of the
map, applies all eight codes and compares every select and one-hot. It runs
in Icarus on the RTL, on the Yosys netlist, on cells/decoder.spice turned into
Verilog, and on the flow's final netlist, the gates simulated with the kit's
functional cell models. With three inputs, the eight codes are every input
combination, so 0 failures on both gate netlists shows them equal in
function. The power-up test (tb/decoder_reset_tb.sv) applies a defined code
with the supplies at time zero and counts outputs that are X or Z.

The flow (flow/run_flow.sh, flow/config.mk, flow/constraint.sdc) places and
routes the decoder on a 40 x 40 um die. Its timing uses a virtual clock of
100 ns, the band change time of section 2. The code pins get an input delay
of 10 ns and the selects an output delay of 80 ns (the filter's worst
settling of 62 ns and margin), so the decoder has 10 ns. Min delays are
0 ns, because the code can move at the edge. A 5% derate (early 0.95, late
1.05) applies at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty
corners, each timed in its own session. The logic rows of section 3.1 hold
the figures of the whole run.

8. Changes from the published design
------------------------------------

The published 0.18 um design (Frequency agile filter design with the
MOS-only technique, section 2, Table 1 and Figure 7, and section 3) was ported
as listed below.

=====================  =========================  ==================================  ===========================================================
Item                   Published, 0.18 um         SKY130                              Reason
=====================  =========================  ==================================  ===========================================================
f0 over the bands      155 to 115 MHz             127.3 to 88.4 MHz at tt             the kit's slower devices at the current budget, top band held above 90 MHz at every corner
MF units               12/1 um, 1 to 6 per band   10/0.35 um, 2 to 16 per band        strong inversion at 250 uA, so gm_f spreads over the codes
Input device (MP)      12/1 um                    120/1 um                            L=1 raises its threshold for headroom when hot
Gate-source capacitor  150 fF                     1.8 pF                              CF is most of C_ab and sets f0 against mismatch
C_a                    device gates               plus a 2 pF NMOS capacitor          Q at code 0 against THD
Bias diodes            1/1 um                     W=8 L=1 reference, L=1 sinks        headroom of the sinks at node a's lowest level, 0.25 V
Band select            device sizing only         switches, ties and drivers          unselected units fully off, gates between vdd and a
Power                  1465 uW                    1.79 mW at tt                       sink branches of 3 x 300 uA, the source into a, and the bias lines
Output copy            MP's drain current         13/12 of MP's, cascoded             the gain of two sections in cascade held within 1 dB of 0 dB
THD, 50 uA at f0       1.2% (155 MHz)             6.63% at tt, code 0                 MF runs at higher current density in the short SKY130 unit
f0 sigma, no trim      1.67 MHz (200 samples)     1.48% of f0 (30 samples, tt)        about 1.9 MHz at 127 MHz, the L=1 mirrors' smaller gate area
=====================  =========================  ==================================  ===========================================================

The published design orders its bands from MF1 (155 MHz) to MF6 (115 MHz).
In SKY130 the order is reversed (code 0 selects MF6, the highest band),
because the tuning comes from gm at fixed current and not from gate
capacitance. The SKY130 figures name the whole run of 2026-12-25 (extracted
blocks) and the record THD against input amplitude.

9. Layout
---------

The core is drawn by layout/core.py in 99.6 x 104.1 um (10367 um^2). The MF
bank, source switches, second driver stages, the current step's switch and
the C_a capacitor sit in one deep n-well pocket whose p-well is node a, with
its own taps and an n-well ring on vdd. CF lies over the pocket, with its
bottom plate on a. MP and the b and a sinks form one row above the pocket,
MP in n-well on vdd and the sinks in the grounded substrate. The a and b
sinks are interleaved in two-finger units, symmetric about the row's centre,
and their filter capacitors form one row along the top, each line between
its own p-tap strip and the vss ring. The MF units are one common-centroid
row with a dummy at each end. The core passes the
kit's KLayout DRC deck, Magic's full rules and LVS in signoff/core.toml.

.. image:: layout_core.png

The bias block is drawn by layout/bias.py in 46.2 x 85.4 um (3943 um^2)
and the output mirror by layout/outmirror.py in 34.5 x 72.3 um (2493 um^2),
from the device forms that the core uses (layout/devices.py). In the bias
block the reference diode and its copy-cascode copy are W=8 L=1 fingers on
one diffusion with a shared source, the two smaller nbias copies (W=4 and
W=6) sit beside them and a W=8 dummy closes each end. Equal W=2 units would
have put these devices in another model bin than the W=10 sink fingers
they feed (design notes, section 8.1). The W=32 PMOS pair of the ncasc line
is interdigitated with dummies, and the bypass capacitors of nbias and ncasc
are the schematic's MOS capacitors. In the output mirror the source into a
shares the copy's n-well, the cancel sink's filter capacitors lie under it,
and the two trim MIM capacitors sit over the devices at the output corner.
Every port is labelled on metal. Each block passes both DRC decks, LVS and
its own row (signoff/bias.toml and signoff/outmirror.toml).

.. image:: layout_blocks.png

MP's copy stays in the output mirror with its cascode and the cancel sink,
so the core keeps its ports and the copy can sit at the output pin. Its
match to MP is therefore not a drawn one. The random part by Pelgrom's law
(the kit's PMOS constant of 5.856 mV um, W=120 L=1 for MP and W=130 L=1
for the copy, gm of 2.1 and 2.2 mS at tt) is about 1.6 uA at one sigma against the 9 uA that output_dc allows,
and the systematic part from the copy's lower VSD is held to 3% by the
output mirror's row. Drawing the copy among MP's fingers would move the
output node and the pcasc line into the core for a small gain.

10. Integration
---------------

The reference must be a 20 uA current from the IP's vdd into iref. Every
sink copies it, so its error moves f0 by about 0.66% for each 1% (section
6.3). Each section of a channel needs its own iref source.

The code pins take full-swing CMOS levels on the IP's vdd. A change of code
settles within 100 ns, during which the output moves by up to 204 uA about
its new value. The next section receives that step, so the code of every
section of a channel must change together, and the channel's output must be
ignored for 100 ns.

The output expects the input of an identical section (node a, 0.53 V at tt
in the core block run), into which it carries an output DC error of -5.1 to
+5.4 uA over the corners (dc bench, whole run of 2026-12-25, extracted).
The input expects the output of an identical section on the same vdd, or
else a source that follows the rule of section 6.1. A different load must
hold out near the same voltage and present an impedance at f0 well below that
of the output itself (72 uS and 176 fF at tt, model bench, whole run of
2026-12-25), or the gain falls.

Two sections in cascade make the fourth-order channel of section 11, which
adds a balance capacitor between them for its supply rejection.

11. Fourth-order channel
------------------------

The channel (cells/channel.spice) is two sections of this IP in cascade. The
second section's input is the first section's output (node mid), both take
one code bus, and each takes its own reference. A MIM capacitor of 3.5 x 3.5
um (26.8 fF at typical) from mid to vss sets the channel's supply rejection
(section 11.4). Nothing else stands between the sections, whose own
estimated wire loads (20 fF at out, 10 fF at in) sit on mid.

::

    iref1 --+                      iref2 --+
            v                              v
    in --> [biquad, first] --> mid --> [biquad, second] --> out
                 ^              |             ^
    code2..0 ----+--------------|-------------+
                                = xbalance, 3.5 x 3.5 um MIM to vss

Each section must have its own reference, because every sink of a section
copies it and f0 moves by about 0.66% for each 1% of iref. A copy made inside
the channel would be a further drawn mirror whose mismatch detunes one
section against the other (design notes, section 10.1).

11.1 Pins
~~~~~~~~~

The channel has the pins below. Its operating conditions are those of
section 2.

===========  =========  ======================================================
Pin          Direction  Description
===========  =========  ======================================================
in           input      signal current into the first section's node a
out          output     bandpass output current into the next stage
iref1        input      20 uA reference current from vdd, first section
iref2        input      20 uA reference current from vdd, second section
code2..0     input      band code of both sections, as in section 2
vdd          supply     1.62 to 1.98 V, shared by both sections
vss          supply     ground
===========  =========  ======================================================

11.2 Results
~~~~~~~~~~~~

The channel's benches (signoff/channel.toml) drive it as the section's
benches drive a section. The bench's current enters in, where the output of
an identical preceding section on the same vdd sits as the source impedance,
and out feeds the input of an identical load section. The preceding and load
sections follow the code bus and have their own references, and the
channel's supply current is sensed in its own vdd branch. The core, bias
block and output mirror of all four sections are simulated from their
extracted netlists, and the decoder from its netlist of kit cells, which
has no layout, so signoff's status reads "on the schematic". The table
below is the one that `signoff run signoff/channel.toml` writes, copied by
`make readme` from the last whole run. The transient rows THD and band
change leave out ss_cold, where a separate run read lower figures than at
the row's worst corner (the row's reason gives them).

.. channel results table: generated by `make readme`, do not edit

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - top-band f0 of the channel (code 0)
     - at least 90
     - 108.24
     - MHz
     - ss_hot
     - 108.24
     - 149.91
     - met on the schematic
   * - f0 of code 0 over f0 of code 5
     - at least 1.25
     - 1.4145
     - 
     - ff_cold
     - 1.4145
     - 1.4483
     - met on the schematic
   * - smallest fall of f0 from one code to the next, codes 0 to 5
     - at least 0.1
     - 5.015
     - %
     - ff_cold
     - 5.015
     - 9.1057
     - met on the schematic
   * - codes whose band is the one selected, of 8
     - at least 8
     - 8
     - 
     - tt
     - 8
     - 8
     - met on the schematic
   * - worst distance of the peak gain from 0 dB, codes 0 to 7
     - at most 2
     - 0.95154
     - dB
     - ss_cold
     - 0.021629
     - 0.95154
     - met on the schematic
   * - f0 of code 1 over f0 of code 4
     - at least 1.1
     - 1.2169
     - 
     - ff_cold
     - 1.2169
     - 1.2405
     - met on the schematic
   * - THD at f0, 20 uA peak input, code 0
     - at most 3
     - 2.867
     - %
     - ff_cold
     - 2.4293
     - 2.867
     - met on the schematic
   * - THD at f0, 20 uA peak input, code 5
     - at most 3
     - 1.9426
     - %
     - ff_cold
     - 1.4897
     - 1.9426
     - met on the schematic
   * - channel driven by a current source with 50 fF to vss or to vdd, 20 mV tone on vdd, code 0
     - at least 30
     - 31.06
     - dB
     - ss_cold
     - 31.06
     - 38.501
     - met on the schematic
   * - both sections, idle, taken from a transient after start-up
     - at most 4
     - 3.5898
     - mW
     - tt
     - 3.5898
     - 3.5898
     - met on the schematic
   * - output DC current into the next section, codes 0 and 5
     - at least -9, at most 9
     - 5.3929
     - uA
     - fs_hot
     - -5.1106
     - 5.3929
     - met on the schematic
   * - time from the supply ramp's end until the supply current is within 1% of its final value
     - at most 2
     - 0.82419
     - us
     - ss_cold
     - 0.49277
     - 0.82419
     - met on the schematic
   * - settling of the output to 0.2 uA after a band change from code 0 to code 5
     - at most 100
     - 80.216
     - ns
     - ss_hot
     - 66.116
     - 80.216
     - met on the schematic
   * - model top-band f0 of the channel against the transistors at the same corner
     - at most 5
     - 1.3214
     - %
     - ss_cold
     - 1.0977
     - 1.3214
     - met on the schematic

.. end of channel results table

The response of every code at tt is drawn below (ac bench of the channel,
extracted blocks, whole run of 2026-12-25).

.. image:: channel_response_tt.png

.. include:: channel_bands.rst

The peak gain stays within 1 dB of 0 dB at every code and corner because
the output mirror carries 13/12 of MP's signal current. With a copy equal to
MP the channel would have read about -2.5 dB at ss_cold (design notes,
section 10.2).

11.3 Band change and start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The step bench of the channel moves the code pins from 0 to 5 with no input,
as the section's does, with the preceding, channel and load sections
switching together. The startup bench ramps vdd from 0 in 1 us with both
references applied. The figures below come from the whole run of
2026-12-25 on the extracted blocks.

=========  =================  ====================  ===============  ==========
Corner     Band change (ns)   Peak excursion (uA)   Start-up (us)    Power (mW)
=========  =================  ====================  ===============  ==========
tt         68.4               169                   0.58             3.59
ss_cold    67.5               161                   0.82             3.13
ss_hot     80.2               143                   0.72             3.20
ff_cold    71.5               203                   0.49             3.99
fs_hot     66.1               156                   0.72             3.22
=========  =================  ====================  ===============  ==========

The ss_cold band change comes from a separate `signoff sim` run of the same
bench, because the row leaves that corner out. The channel settles within
the 100 ns that section 2 states for a band change, so the integration rule
of section 10 holds for the channel's output. Power is 3.59 mW at tt, two
sections of 1.79 mW each, against the 4 mW of the channel's row.

11.4 Supply rejection
~~~~~~~~~~~~~~~~~~~~~

The section inverts at f0, so in a channel the second section's own supply
error cancels the first's. A source capacitance from in to vss, through
which the supply tone enters as signal because node a follows vdd, would
then be left alone: 28.0 dB at tt with 50 fF (`signoff sim` of the psrr
bench without the capacitor, extracted blocks). The balance capacitor from mid
to vss passes through the second section only, with the opposite sign, and
sets the channel's own error near minus half of that term (design notes,
section 10.4). The figures below are for a 20 mV tone on vdd and a 20 uA
input tone, both at f0 and code 0, over the five corners of the whole run of
2026-12-25 (extracted blocks) except the last line.

==========================================================  ===============  ==================
Arrangement                                                 Figure           Bench figure
==========================================================  ===============  ==================
Channel alone, current source with 50 fF from in to vss     32.3 to 38.5 dB  psrr_vss_db (row)
Channel alone, current source with 50 fF from in to vdd     31.1 to 34.2 dB  psrr_vdd_db (row)
Channel alone, ideal current source at in                   31.6 to 34.6 dB  psrr_ideal_db
Channel after an identical section on the same vdd, tt      64.9 dB          psrr_strip_db (record)
==========================================================  ===============  ==================

The row supply_rejection is met at every corner of the whole run of
2026-12-25, least 31.06 dB at ss_cold with 50 fF to vdd, and at every
crossing of the channel's crossing run of 2026-12-25 (`make
channel-crossings`), least 31.02 dB at sf_cold. The record with an identical
section before the channel comes from a `signoff sim` run of the psrr_strip
bench at tt (2026-12-25, extracted blocks). Unlike one section, the channel
is limited on the vdd side (31.1 dB with 50 fF to vdd), so the source rule
of section 6.1 does not carry over. Only 50 fF to either rail was run, and
other source capacitances at the channel's input were not swept.

11.5 Noise and model
~~~~~~~~~~~~~~~~~~~~

The channel's model bench (model/channel_bench.py) takes one section from
the block runs of the section's model bench at the corner and places it four
times in a chain, as the channel's fixture does (preceding section, the
channel's two, load), with the balance capacitor on mid at the corner's
MIM value. The noise sources of the section model are placed in every
section. Output noise on the transistors comes from .noise with the default
matrix solver, not KLU.

.. include:: channel_model_table.rst

The output noise density at code 0 is drawn below (channel model bench, tt,
extracted blocks, whole run of 2026-12-25).

.. image:: channel_noise_tt.png

11.6 Staggered tuning
~~~~~~~~~~~~~~~~~~~~~

With the second section one code lower than the first, the passband barely
widens, because the bands' steps of 5 to 9% are small against a -3 dB width
of about 30% of f0. The record below (`make channel-stagger`, tt, extracted
blocks, 2026-12-25) gives the staggered channel beside the channel at the
first section's code (ac bench, whole run of 2026-12-25).

=====  ==============================  ==============================
Code   Same code: f0, gain, width      Staggered: f0, gain, width
=====  ==============================  ==============================
1      118.5 MHz, +0.17 dB, 38.6 MHz   123.6 MHz, -0.02 dB, 38.7 MHz
2      111.4 MHz, +0.22 dB, 38.8 MHz   115.0 MHz, +0.16 dB, 38.9 MHz
3      105.4 MHz, +0.26 dB, 38.9 MHz   108.4 MHz, +0.22 dB, 38.9 MHz
4      96.2 MHz, +0.33 dB, 38.9 MHz    101.0 MHz, +0.19 dB, 39.4 MHz
5      89.2 MHz, +0.44 dB, 38.4 MHz    92.8 MHz, +0.33 dB, 39.0 MHz
=====  ==============================  ==============================

The width grows by at most 0.6 MHz and the peak gain moves by at most
0.19 dB, so the staggered tuning has no pin and no rows of its own.
