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
and source dominates C_ab. The band is selected by a 3-bit code at a fixed
bias current, so tuning comes from the gm of the selected MF. While band 1 is
selected, a current step of about 60 uA from vdd into the input node lowers
MF1's current, which keeps MP out of triode when hot and separates band 1
from band 2. The output is a cascoded copy of MP's drain current, balanced by
a sink identical to the b sink.

The response follows

    D(s) = s^2 (C_a (C_ab + C_b) + C_ab C_b) + s (gm_p C_ab + gm_f C_b) + gm_p gm_f

where MP's intrinsic gate-to-drain transcapacitance subtracts from C_b in the
damping term. The core (MF bank, switches and drivers, CF, C_a, MP and the
sinks) is drawn and every bench simulates its extracted netlist. The bias
block, the output mirror and the decoder stay schematic. The results at every
corner are in the results table of the README, section 3.

2. Operating conditions
-----------------------

The IP is specified over the conditions below.

=====================  ==================================================
Quantity               Value
=====================  ==================================================
Supply                 1.62 to 1.98 V
Temperature            -20 to 85 C
Reference current      20 uA from vdd into iref
Input                  current into in, from the output of a like section
Load                   the input of an identical section
=====================  ==================================================

The band code selects the devices below. The f0 column comes from the ac
bench at tt on the extracted core, in the whole run of 2026-12-24.

=====  ===========  ==============  ===========
Code   Selected     MF units        f0 at tt
=====  ===========  ==============  ===========
0      MF6          16              128.0 MHz
1      MF5          6               118.5 MHz
2      MF4          4               111.4 MHz
3      MF3          3               105.6 MHz
4      MF2          2                96.4 MHz
5      MF1          2 and the step   89.2 MHz
6, 7   MF1          2 and the step  as code 5
=====  ===========  ==============  ===========

A band change is a mode change. The step bench moves the code pins from 0 to 5
through 1 kOhm with 0.2 ns edges and no input. The output then moves by up to
158 uA about its new value, which the next section receives, and settles
to within 0.2 uA 56.9 ns after the edge (tt, extracted core, whole run of
2026-12-24).

3. Devices
----------

The devices are listed below from the schematic files, with the finger split
of the drawn core.

==========================  ==============================================  ==========
Device                      Size                                            Current
==========================  ==============================================  ==========
MP                          pfet W=120 L=1, 12 fingers                      300 uA
Output copy                 pfet W=120 L=1, 12 fingers, as MP               300 uA
Copy cascode                pfet W=100 L=0.15                               300 uA
MF unit (33 in MF1..MF6)    nfet W=10 L=0.35, 2 fingers                     250 uA
Source switch unit          nfet W=30 L=0.15, 4 fingers, one per MF unit
Band 1 current step         pfet W=26 L=1 mirror, nfet W=2 L=0.15 switch    60 uA
CF                          cap_mim_m3_1 30 x 30 um, about 1.8 pF
C_a capacitor               nfet W=55 L=5, gate on vdd
a sink                      nfet W=100 L=2, 10 fingers                      250 uA
b sink and cancel sink      nfet W=120 L=2, 12 fingers                      300 uA
b cascode                   nfet W=10.5 L=0.15
Reference diode             nfet W=8 L=2                                    20 uA
nbias bypass                nfet 8 x W=30 L=12, about 20 pF
==========================  ==============================================  ==========

The output copy and its cancel sink sit in the output mirror, which stays
schematic. Their match to the drawn MP and b sink is therefore the mismatch
model's alone, with the same finger widths (the kit's models are binned by
finger width).

4. Supply rejection
-------------------

The locked figure is taken in the arrangement of a strip, in which the
section under test is driven by an identical preceding section and loaded by
an identical section, all three on one vdd that carries the 20 mV tone. The
supply currents of adjacent sections then largely cancel at f0 through
(1 + H_bp), with H_bp about -0.92. The figures below name their conditions.

=============================================================  ================  ===============================================
Condition, code 0, at f0                                       Figure            Run
=============================================================  ================  ===============================================
Tone on the shared vdd, preceding and load sections on it      46.4 to 67.1 dB   psrr_db, whole run of 2026-12-24, extracted
Tone on the IP's own supply only, neighbours quiet             8.8 to 12.2 dB    psrr_ip_db, whole run of 2026-12-24, extracted
One section alone, no preceding section                        24.6 to 28.2 dB   first cut's core, schematic, 13 corners
Two identical preceding sections                               25.5 to 29.3 dB   first cut's core, schematic, 13 corners
=============================================================  ================  ===============================================

An integrator who drives the first section of a channel from a source that
is not an identical section on the same supply must expect the
single-section figure. A supply tone that reaches the IP but not its
neighbours is rejected by only 8.8 to 12.2 dB, so the IP and its neighbours
must share one supply branch.

5. Layout
---------

The core is drawn by layout/core.py in 99.6 x 81.7 um (8135 um^2). The MF
bank, source switches, second driver stages, the current step's switch and
the C_a capacitor sit in one deep n-well pocket whose p-well is node a, with
its own taps and an n-well ring on vdd. CF lies over the pocket, with its
bottom plate on a. MP and the b and a sinks form one row above the pocket,
MP in n-well on vdd and the sinks in the grounded substrate. The MF units
are one common-centroid row with a dummy at each end. The core passes the
kit's KLayout DRC deck, Magic's full rules and LVS in signoff/core.toml.

.. image:: layout_core.png

6. Changes from the published design
------------------------------------

The published 0.18 um design (Frequency agile filter design with the
MOS-only technique, section 2 and Table 1) was ported as listed below.

=====================  =========================  ================================  ===========================================================
Item                   Published, 0.18 um         SKY130                            Reason
=====================  =========================  ================================  ===========================================================
MF units               12/1 um                    10/0.35 um, 2 to 16 per band      strong inversion at 250 uA, so gm_f spreads over the codes
Input device           12/1 um                    120/1 um                          L=1 raises its threshold for headroom when hot
Gate-source capacitor  150 fF                     1.8 pF                            CF is most of C_ab and sets f0 against mismatch
C_a                    device gates               plus a 2 pF NMOS capacitor        Q at code 0 against THD
Bias                   1/1 um diodes              W=8 L=2 reference, L=2 sinks      the reference's mismatch set most of the spread of f0
Band select            device sizing only         switches, ties and drivers        unselected units fully off, gates between vdd and a
Power                  1.47 mW                    1.66 mW at tt (startup bench)    sink branches of 250 and 2 x 300 uA, and the bias lines
=====================  =========================  ================================  ===========================================================

The f0 of the published design runs from 155 to 115 MHz over MF1 to MF6. In
SKY130 the order is reversed (code 0 selects MF6, the highest band), because
the tuning comes from gm at fixed current and not from gate capacitance.
