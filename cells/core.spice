* ------------------------------------------------------------------------------
* core.spice  gyrator core, MF bank and capacitors
* ------------------------------------------------------------------------------

.subckt core a b sel1 sel2 sel3 sel4 sel5 sel6 nbias ncasc vdd vss

* ------------------------------------------------------------------------------
* Gyrator PMOS
* ------------------------------------------------------------------------------
* Short gate, because gate area adds gate-to-drain transcapacitance, which
* cancels part of C_b in the damping term and lifts the peak gain above 0 dB.
* W=240 L=0.6 rather than 200/0.5 lowers the output conductance that damps the
* resonance against C_a. The output copy and the bench replica must match.
xmp    b   a     vdd vdd  sky130_fd_pr__pfet_01v8 w=240  l=0.6  ad=69.6  as=69.6  pd=480.58 ps=480.58

* ------------------------------------------------------------------------------
* MF bank
* ------------------------------------------------------------------------------
* MF_k is k units of W=18 L=0.35. The narrow unit keeps MF in strong inversion
* so gm_f spreads enough over the codes for an f0 ratio above 1.4, while the
* single unit of band 1 still leaves MP about 0.1 V out of triode.
xmf1a  vdd b     s1  a    sky130_fd_pr__nfet_01v8 w=18   l=0.35 ad=5.22  as=5.22  pd=36.58  ps=36.58

xmf2a  vdd b     s2  a    sky130_fd_pr__nfet_01v8 w=18   l=0.35 ad=5.22  as=5.22  pd=36.58  ps=36.58
xmf2b  vdd b     s2  a    sky130_fd_pr__nfet_01v8 w=18   l=0.35 ad=5.22  as=5.22  pd=36.58  ps=36.58

xmf3a  vdd b     s3  a    sky130_fd_pr__nfet_01v8 w=18   l=0.35 ad=5.22  as=5.22  pd=36.58  ps=36.58
xmf3b  vdd b     s3  a    sky130_fd_pr__nfet_01v8 w=18   l=0.35 ad=5.22  as=5.22  pd=36.58  ps=36.58
xmf3c  vdd b     s3  a    sky130_fd_pr__nfet_01v8 w=18   l=0.35 ad=5.22  as=5.22  pd=36.58  ps=36.58

xmf4a  vdd b     s4  a    sky130_fd_pr__nfet_01v8 w=18   l=0.35 ad=5.22  as=5.22  pd=36.58  ps=36.58
xmf4b  vdd b     s4  a    sky130_fd_pr__nfet_01v8 w=18   l=0.35 ad=5.22  as=5.22  pd=36.58  ps=36.58
xmf4c  vdd b     s4  a    sky130_fd_pr__nfet_01v8 w=18   l=0.35 ad=5.22  as=5.22  pd=36.58  ps=36.58
xmf4d  vdd b     s4  a    sky130_fd_pr__nfet_01v8 w=18   l=0.35 ad=5.22  as=5.22  pd=36.58  ps=36.58

xmf5a  vdd b     s5  a    sky130_fd_pr__nfet_01v8 w=18   l=0.35 ad=5.22  as=5.22  pd=36.58  ps=36.58
xmf5b  vdd b     s5  a    sky130_fd_pr__nfet_01v8 w=18   l=0.35 ad=5.22  as=5.22  pd=36.58  ps=36.58
xmf5c  vdd b     s5  a    sky130_fd_pr__nfet_01v8 w=18   l=0.35 ad=5.22  as=5.22  pd=36.58  ps=36.58
xmf5d  vdd b     s5  a    sky130_fd_pr__nfet_01v8 w=18   l=0.35 ad=5.22  as=5.22  pd=36.58  ps=36.58
xmf5e  vdd b     s5  a    sky130_fd_pr__nfet_01v8 w=18   l=0.35 ad=5.22  as=5.22  pd=36.58  ps=36.58

xmf6a  vdd b     s6  a    sky130_fd_pr__nfet_01v8 w=18   l=0.35 ad=5.22  as=5.22  pd=36.58  ps=36.58
xmf6b  vdd b     s6  a    sky130_fd_pr__nfet_01v8 w=18   l=0.35 ad=5.22  as=5.22  pd=36.58  ps=36.58
xmf6c  vdd b     s6  a    sky130_fd_pr__nfet_01v8 w=18   l=0.35 ad=5.22  as=5.22  pd=36.58  ps=36.58
xmf6d  vdd b     s6  a    sky130_fd_pr__nfet_01v8 w=18   l=0.35 ad=5.22  as=5.22  pd=36.58  ps=36.58
xmf6e  vdd b     s6  a    sky130_fd_pr__nfet_01v8 w=18   l=0.35 ad=5.22  as=5.22  pd=36.58  ps=36.58
xmf6f  vdd b     s6  a    sky130_fd_pr__nfet_01v8 w=18   l=0.35 ad=5.22  as=5.22  pd=36.58  ps=36.58

xsw    a s1 s2 s3 s4 s5 s6 sel1 sel2 sel3 sel4 sel5 sel6 vdd vss switches

* ------------------------------------------------------------------------------
* Capacitors
* ------------------------------------------------------------------------------
* CF sets f0 together with C_a, w=l=19.1 gives about 0.73 pF at 2 fF/um^2
xcf    b   a     sky130_fd_pr__cap_mim_m3_1 w=19.1 l=19.1
* C_a is four W=55 L=5 gate capacitors in the pocket, 220 um in total. The gate
* on vdd keeps them strongly inverted at every corner and couples a only to vdd.
xca1   a   vdd   a   a    sky130_fd_pr__nfet_01v8 w=55   l=5    ad=15.95 as=15.95 pd=110.58 ps=110.58
xca2   a   vdd   a   a    sky130_fd_pr__nfet_01v8 w=55   l=5    ad=15.95 as=15.95 pd=110.58 ps=110.58
xca3   a   vdd   a   a    sky130_fd_pr__nfet_01v8 w=55   l=5    ad=15.95 as=15.95 pd=110.58 ps=110.58
xca4   a   vdd   a   a    sky130_fd_pr__nfet_01v8 w=55   l=5    ad=15.95 as=15.95 pd=110.58 ps=110.58

* ------------------------------------------------------------------------------
* Sinks
* ------------------------------------------------------------------------------
* 15 x the W=4 L=1 bias unit for 300 uA, L=1 for output resistance and matching
xsa    a   nbias vss vss  sky130_fd_pr__nfet_01v8 w=60   l=1    ad=17.4  as=17.4  pd=120.58 ps=120.58
xsb    bs  nbias vss vss  sky130_fd_pr__nfet_01v8 w=60   l=1    ad=17.4  as=17.4  pd=120.58 ps=120.58
* cascode at 15 x the W=0.7 bias diode, kept small because its drain junction
* couples b to vss
xsbc   b   ncasc bs  vss  sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 ad=3.04  as=3.04  pd=21.58  ps=21.58

.ends core
