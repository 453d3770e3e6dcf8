* ------------------------------------------------------------------------------
* core.spice  gyrator core, MF bank and capacitors
* ------------------------------------------------------------------------------

.subckt core a b sel1 sel2 sel3 sel4 sel5 sel6 nbias ncasc vdd vss

* ------------------------------------------------------------------------------
* Gyrator PMOS
* ------------------------------------------------------------------------------
* L=1 raises |VTP| and W=120 raises the overdrive, so that with the band 1
* current step MP keeps 95 mV over VDSAT at fs_hot, code 5, where W=240 L=0.6
* went into triode. Narrow rather than long, because the gate-to-drain
* transcapacitance turns the phase of the copy at f0 and undoes the
* cancellation of the supply currents at a and out. Drawn as 12 fingers of
* W=10, and the output copy must match.
xmp    b   a     vdd vdd  sky130_fd_pr__pfet_01v8 w=120  l=1    nf=12 ad=17.4  as=17.4  pd=123.48 ps=123.48

* ------------------------------------------------------------------------------
* MF bank
* ------------------------------------------------------------------------------
* Units of W=10 L=0.35. MF1 to MF6 hold 2, 2, 3, 4, 6 and 16 units, which puts
* the steps of f0 near even in log. Band 1 differs from band 2 only by the
* current step in the switch bank. Band 6 is wide because gm flattens in weak
* inversion at the top.
xmf1a  vdd b     s1  a    sky130_fd_pr__nfet_01v8 w=10   l=0.35 nf=2 ad=1.45  as=1.45  pd=10.58  ps=10.58
xmf1b  vdd b     s1  a    sky130_fd_pr__nfet_01v8 w=10   l=0.35 nf=2 ad=1.45  as=1.45  pd=10.58  ps=10.58

xmf2a  vdd b     s2  a    sky130_fd_pr__nfet_01v8 w=10   l=0.35 nf=2 ad=1.45  as=1.45  pd=10.58  ps=10.58
xmf2b  vdd b     s2  a    sky130_fd_pr__nfet_01v8 w=10   l=0.35 nf=2 ad=1.45  as=1.45  pd=10.58  ps=10.58

xmf3a  vdd b     s3  a    sky130_fd_pr__nfet_01v8 w=10   l=0.35 nf=2 ad=1.45  as=1.45  pd=10.58  ps=10.58
xmf3b  vdd b     s3  a    sky130_fd_pr__nfet_01v8 w=10   l=0.35 nf=2 ad=1.45  as=1.45  pd=10.58  ps=10.58
xmf3c  vdd b     s3  a    sky130_fd_pr__nfet_01v8 w=10   l=0.35 nf=2 ad=1.45  as=1.45  pd=10.58  ps=10.58

xmf4a  vdd b     s4  a    sky130_fd_pr__nfet_01v8 w=10   l=0.35 nf=2 ad=1.45  as=1.45  pd=10.58  ps=10.58
xmf4b  vdd b     s4  a    sky130_fd_pr__nfet_01v8 w=10   l=0.35 nf=2 ad=1.45  as=1.45  pd=10.58  ps=10.58
xmf4c  vdd b     s4  a    sky130_fd_pr__nfet_01v8 w=10   l=0.35 nf=2 ad=1.45  as=1.45  pd=10.58  ps=10.58
xmf4d  vdd b     s4  a    sky130_fd_pr__nfet_01v8 w=10   l=0.35 nf=2 ad=1.45  as=1.45  pd=10.58  ps=10.58

xmf5a  vdd b     s5  a    sky130_fd_pr__nfet_01v8 w=10   l=0.35 nf=2 ad=1.45  as=1.45  pd=10.58  ps=10.58
xmf5b  vdd b     s5  a    sky130_fd_pr__nfet_01v8 w=10   l=0.35 nf=2 ad=1.45  as=1.45  pd=10.58  ps=10.58
xmf5c  vdd b     s5  a    sky130_fd_pr__nfet_01v8 w=10   l=0.35 nf=2 ad=1.45  as=1.45  pd=10.58  ps=10.58
xmf5d  vdd b     s5  a    sky130_fd_pr__nfet_01v8 w=10   l=0.35 nf=2 ad=1.45  as=1.45  pd=10.58  ps=10.58
xmf5e  vdd b     s5  a    sky130_fd_pr__nfet_01v8 w=10   l=0.35 nf=2 ad=1.45  as=1.45  pd=10.58  ps=10.58
xmf5f  vdd b     s5  a    sky130_fd_pr__nfet_01v8 w=10   l=0.35 nf=2 ad=1.45  as=1.45  pd=10.58  ps=10.58

xmf6a  vdd b     s6  a    sky130_fd_pr__nfet_01v8 w=10   l=0.35 nf=2 ad=1.45  as=1.45  pd=10.58  ps=10.58
xmf6b  vdd b     s6  a    sky130_fd_pr__nfet_01v8 w=10   l=0.35 nf=2 ad=1.45  as=1.45  pd=10.58  ps=10.58
xmf6c  vdd b     s6  a    sky130_fd_pr__nfet_01v8 w=10   l=0.35 nf=2 ad=1.45  as=1.45  pd=10.58  ps=10.58
xmf6d  vdd b     s6  a    sky130_fd_pr__nfet_01v8 w=10   l=0.35 nf=2 ad=1.45  as=1.45  pd=10.58  ps=10.58
xmf6e  vdd b     s6  a    sky130_fd_pr__nfet_01v8 w=10   l=0.35 nf=2 ad=1.45  as=1.45  pd=10.58  ps=10.58
xmf6f  vdd b     s6  a    sky130_fd_pr__nfet_01v8 w=10   l=0.35 nf=2 ad=1.45  as=1.45  pd=10.58  ps=10.58
xmf6g  vdd b     s6  a    sky130_fd_pr__nfet_01v8 w=10   l=0.35 nf=2 ad=1.45  as=1.45  pd=10.58  ps=10.58
xmf6h  vdd b     s6  a    sky130_fd_pr__nfet_01v8 w=10   l=0.35 nf=2 ad=1.45  as=1.45  pd=10.58  ps=10.58
xmf6i  vdd b     s6  a    sky130_fd_pr__nfet_01v8 w=10   l=0.35 nf=2 ad=1.45  as=1.45  pd=10.58  ps=10.58
xmf6j  vdd b     s6  a    sky130_fd_pr__nfet_01v8 w=10   l=0.35 nf=2 ad=1.45  as=1.45  pd=10.58  ps=10.58
xmf6k  vdd b     s6  a    sky130_fd_pr__nfet_01v8 w=10   l=0.35 nf=2 ad=1.45  as=1.45  pd=10.58  ps=10.58
xmf6l  vdd b     s6  a    sky130_fd_pr__nfet_01v8 w=10   l=0.35 nf=2 ad=1.45  as=1.45  pd=10.58  ps=10.58
xmf6m  vdd b     s6  a    sky130_fd_pr__nfet_01v8 w=10   l=0.35 nf=2 ad=1.45  as=1.45  pd=10.58  ps=10.58
xmf6n  vdd b     s6  a    sky130_fd_pr__nfet_01v8 w=10   l=0.35 nf=2 ad=1.45  as=1.45  pd=10.58  ps=10.58
xmf6o  vdd b     s6  a    sky130_fd_pr__nfet_01v8 w=10   l=0.35 nf=2 ad=1.45  as=1.45  pd=10.58  ps=10.58
xmf6p  vdd b     s6  a    sky130_fd_pr__nfet_01v8 w=10   l=0.35 nf=2 ad=1.45  as=1.45  pd=10.58  ps=10.58

xsw    a s1 s2 s3 s4 s5 s6 sel1 sel2 sel3 sel4 sel5 sel6 nbias vdd vss switches

* ------------------------------------------------------------------------------
* Capacitors
* ------------------------------------------------------------------------------
* CF is most of C_ab, so the steps and the gain depend less on the selected
* gate. w=l=30 gives about 1.8 pF at 2 fF/um^2.
xcf    b   a     sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* C_a is one W=55 L=5 gate capacitor in the pocket, the rest is MP and its
* copy. The gate on vdd keeps it strongly inverted at every corner and couples
* a only to vdd. Its size sets Q at code 0, so THD, against Q at code 5.
xca1   a   vdd   a   a    sky130_fd_pr__nfet_01v8 w=55   l=5    nf=4 ad=7.98  as=7.98  pd=56.16  ps=56.16

* ------------------------------------------------------------------------------
* Sinks
* ------------------------------------------------------------------------------
* The a sink is the cancel sink's twin, 15 reference units as 12 fingers of
* W=10 L=1, so that the two drains, both at node a's level and both following
* vdd, draw equal and opposite supply currents at every corner. The 2.3 units
* that MF must not carry come back from a PMOS source in the output mirror.
xsa    a   nbias_a vss vss  sky130_fd_pr__nfet_01v8 w=120  l=1    nf=12 ad=17.4  as=17.4  pd=123.48 ps=123.48
* 15 reference units for MP's 300 uA, 12 fingers of W=10 L=1
xsb    bs  nbias_b vss vss  sky130_fd_pr__nfet_01v8 w=120  l=1    nf=12 ad=17.4  as=17.4  pd=123.48 ps=123.48
* cascode at 17.5 x the W=0.6 ncasc diode, kept small because its drain junction
* couples b to vss
xsbc   b   ncasc bs  vss  sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 nf=2 ad=1.52  as=1.52  pd=11.08  ps=11.08

* ------------------------------------------------------------------------------
* Sink gate filters
* ------------------------------------------------------------------------------
* Each sink gate sits on its own copy of nbias behind an RC low-pass. The a
* sink's drain follows vdd, and its gate-drain capacitance would put the supply
* tone on the shared nbias line, which every sink turns into current. The 6 pF
* holds the gate at f0, so the resistor only has to stay well above the
* capacitor's 0.2 kOhm there. It is an nfet in triode with its gate on vdd,
* 1.6 to 17.5 kOhm over the corners (margins bench, schematic), kept short so
* that start-up stays under 1 us and its 8 fF of gate couples little of vdd.
xra    nbias   vdd nbias_a vss  sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58  as=0.58  pd=4.58   ps=4.58
xcfa1  vss     nbias_a vss vss  sky130_fd_pr__nfet_01v8 w=20   l=10   ad=5.8   as=5.8   pd=40.58  ps=40.58
xcfa2  vss     nbias_a vss vss  sky130_fd_pr__nfet_01v8 w=20   l=10   ad=5.8   as=5.8   pd=40.58  ps=40.58
xcfa3  vss     nbias_a vss vss  sky130_fd_pr__nfet_01v8 w=20   l=10   ad=5.8   as=5.8   pd=40.58  ps=40.58
xcfa4  vss     nbias_a vss vss  sky130_fd_pr__nfet_01v8 w=20   l=10   ad=5.8   as=5.8   pd=40.58  ps=40.58

xrb    nbias   vdd nbias_b vss  sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58  as=0.58  pd=4.58   ps=4.58
xcfb1  vss     nbias_b vss vss  sky130_fd_pr__nfet_01v8 w=20   l=10   ad=5.8   as=5.8   pd=40.58  ps=40.58
xcfb2  vss     nbias_b vss vss  sky130_fd_pr__nfet_01v8 w=20   l=10   ad=5.8   as=5.8   pd=40.58  ps=40.58
xcfb3  vss     nbias_b vss vss  sky130_fd_pr__nfet_01v8 w=20   l=10   ad=5.8   as=5.8   pd=40.58  ps=40.58
xcfb4  vss     nbias_b vss vss  sky130_fd_pr__nfet_01v8 w=20   l=10   ad=5.8   as=5.8   pd=40.58  ps=40.58

.ends core
