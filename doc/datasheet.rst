.. ------------------------------------------------------------------------------
.. datasheet.rst  bandpass biquad datasheet
.. ------------------------------------------------------------------------------

waif-biquad datasheet
=====================

1. Description
--------------

waif-biquad is a second-order current-mode bandpass filter for an IF strip in
SKY130. A PMOS (MP) and one of six weighted NMOS devices (MF1 to MF6) form a
gyrator resonator, and one MIM capacitor (CF) across the selected MF's gate
and source dominates C_ab. The band is selected by a 3-bit code at a fixed
bias current, so tuning comes from the gm of the selected MF. The output is a
cascoded copy of MP's drain current, balanced by a sink identical to the sink
on the input node.

The response follows

    D(s) = s^2 (C_a (C_ab + C_b) + C_ab C_b) + s (gm_p C_ab + gm_f C_b) + gm_p gm_f

where MP's intrinsic gate-to-drain transcapacitance subtracts from C_b in the
damping term. The measured figures are in the results table of README.md.

2. Operating conditions
-----------------------

The IP is specified over the conditions below.

=====================  ==================
Quantity               Value
=====================  ==================
Supply                 1.62 to 1.98 V
Temperature            -20 to 85 C
Reference current      20 uA from vdd
Input                  current into in
Load                   the input of an identical section
=====================  ==================

The band code selects the devices below.

=====  ===========  ============
Code   Selected     Band
=====  ===========  ============
0      MF6          highest
1      MF5
2      MF4
3      MF3
4      MF2
5      MF1          lowest
6, 7   MF1          lowest
=====  ===========  ============

A band change is a mode change. The step bench moves the code pins from 0 to 5
through 1 kOhm with 0.2 ns edges and no input, and the output settles to
within 0.2 uA of its new value 41.7 ns after the edge (tt, schematic, step
bench of 2026-12-24).

3. Devices
----------

The devices of the first cut are listed below, from the schematic files.

==========================  ====================================  ==========
Device                      Size                                  Current
==========================  ====================================  ==========
MP, output copy             pfet W=240 L=0.6                      300 uA
MF unit (21 in MF1..MF6)    nfet W=18 L=0.35                      300 uA
Source switch unit          nfet W=36 L=0.15
CF                          cap_mim_m3_1 19.1 x 19.1 um, 0.73 pF
C_a capacitor               nfet 4 x W=55 L=5, gate on vdd
Sinks on a, b and out       nfet W=60 L=1                         300 uA
b cascode                   nfet W=10.5 L=0.15
Copy cascode                pfet W=100 L=0.15
Reference diode             nfet W=4 L=1                          20 uA
pcasc and ncasc lines       pfet W=12 L=1, nfet W=0.42 L=3        20, 10 uA
nbias bypass                nfet 8 x W=30 L=12, about 20 pF
==========================  ====================================  ==========

4. Changes from the published design
------------------------------------

The published 0.18 um design (Frequency agile filter design with the MOS-only
technique, section 2 and Table 1) was ported as listed below.

=====================  =========================  ==============================  ===========================================================
Item                   Published, 0.18 um         SKY130                          Reason
=====================  =========================  ==============================  ===========================================================
MF units               12/1 um                    18/0.35 um                      strong inversion at 300 uA, so gm_f spreads over the codes
Input device           12/1 um                    240/0.6 um                      short, so its transcapacitance does not cancel the damping
Gate-source capacitor  150 fF                     0.73 pF                         CF is about 70% of C_ab and sets f0 against mismatch
C_a                    device gates               plus an 8.8 pF NMOS capacitor   Q of 2 to 3 with the short input device
Bias                   1/1 um diodes              20 uA reference, 300 uA sinks   MF carries about Q times the input at f0 (THD)
Band select            device sizing only         switches, ties and drivers      unselected units fully off, gates between vdd and a
Power                  1.47 mW                    1.85 mW at tt (startup bench)   three sink branches of about 320 uA and 50 uA of bias lines
=====================  =========================  ==============================  ===========================================================

The f0 of the published design runs from 155 to 115 MHz over MF1 to MF6. In
SKY130 the order is reversed (code 0 selects MF6, the highest band), because
the tuning comes from gm at fixed current and not from gate capacitance.
