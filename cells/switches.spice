* ------------------------------------------------------------------------------
* switches.spice  MF source switches and gate drivers
* ------------------------------------------------------------------------------

.subckt switches a s1 s2 s3 s4 s5 s6 sel1 sel2 sel3 sel4 sel5 sel6 vdd vss

* The switch gate g_k swings between a and vdd. An off switch therefore sits at
* VGS = 0 while its PMOS tie parks the MF source at vdd and turns MF_k fully off.

* Device sizes, repeated for every band:
*   xi1n, xi1p  minimum-size inverter, only loads the select line
*   xi2n, xi2p  W=1.68 swings the band 6 switch gates in about 1.3 ns. The NMOS
*               is as wide as the PMOS because its VGS is only vdd - V(a).
*   xtie        minimum tie, it only charges s_k while MF_k is off
*   xsw         k units of W=36 L=0.15 keep gm_f * R_on at 0.11 or less, which
*               moves f0 by under 5 %

* ------------------------------------------------------------------------------
* Band 1
* ------------------------------------------------------------------------------
* first inverter stays in the grounded substrate, outside the pocket, because
* its source must never sit below a inside the p-well tied to a
xi1n1  gb1 sel1 vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xi1p1  gb1 sel1 vdd vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
* second inverter runs between vdd and a, so an off gate lands exactly on a
xi2n1  g1  gb1  a   a    sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49  as=0.49  pd=3.94  ps=3.94
xi2p1  g1  gb1  vdd vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49  as=0.49  pd=3.94  ps=3.94
xtie1  s1  g1   vdd vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xsw1a  s1  g1   a   a    sky130_fd_pr__nfet_01v8 w=36   l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58

* ------------------------------------------------------------------------------
* Band 2
* ------------------------------------------------------------------------------
xi1n2  gb2 sel2 vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xi1p2  gb2 sel2 vdd vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
xi2n2  g2  gb2  a   a    sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49  as=0.49  pd=3.94  ps=3.94
xi2p2  g2  gb2  vdd vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49  as=0.49  pd=3.94  ps=3.94
xtie2  s2  g2   vdd vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xsw2a  s2  g2   a   a    sky130_fd_pr__nfet_01v8 w=36   l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xsw2b  s2  g2   a   a    sky130_fd_pr__nfet_01v8 w=36   l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58

* ------------------------------------------------------------------------------
* Band 3
* ------------------------------------------------------------------------------
xi1n3  gb3 sel3 vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xi1p3  gb3 sel3 vdd vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
xi2n3  g3  gb3  a   a    sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49  as=0.49  pd=3.94  ps=3.94
xi2p3  g3  gb3  vdd vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49  as=0.49  pd=3.94  ps=3.94
xtie3  s3  g3   vdd vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xsw3a  s3  g3   a   a    sky130_fd_pr__nfet_01v8 w=36   l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xsw3b  s3  g3   a   a    sky130_fd_pr__nfet_01v8 w=36   l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xsw3c  s3  g3   a   a    sky130_fd_pr__nfet_01v8 w=36   l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58

* ------------------------------------------------------------------------------
* Band 4
* ------------------------------------------------------------------------------
xi1n4  gb4 sel4 vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xi1p4  gb4 sel4 vdd vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
xi2n4  g4  gb4  a   a    sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49  as=0.49  pd=3.94  ps=3.94
xi2p4  g4  gb4  vdd vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49  as=0.49  pd=3.94  ps=3.94
xtie4  s4  g4   vdd vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xsw4a  s4  g4   a   a    sky130_fd_pr__nfet_01v8 w=36   l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xsw4b  s4  g4   a   a    sky130_fd_pr__nfet_01v8 w=36   l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xsw4c  s4  g4   a   a    sky130_fd_pr__nfet_01v8 w=36   l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xsw4d  s4  g4   a   a    sky130_fd_pr__nfet_01v8 w=36   l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58

* ------------------------------------------------------------------------------
* Band 5
* ------------------------------------------------------------------------------
xi1n5  gb5 sel5 vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xi1p5  gb5 sel5 vdd vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
xi2n5  g5  gb5  a   a    sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49  as=0.49  pd=3.94  ps=3.94
xi2p5  g5  gb5  vdd vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49  as=0.49  pd=3.94  ps=3.94
xtie5  s5  g5   vdd vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xsw5a  s5  g5   a   a    sky130_fd_pr__nfet_01v8 w=36   l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xsw5b  s5  g5   a   a    sky130_fd_pr__nfet_01v8 w=36   l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xsw5c  s5  g5   a   a    sky130_fd_pr__nfet_01v8 w=36   l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xsw5d  s5  g5   a   a    sky130_fd_pr__nfet_01v8 w=36   l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xsw5e  s5  g5   a   a    sky130_fd_pr__nfet_01v8 w=36   l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58

* ------------------------------------------------------------------------------
* Band 6
* ------------------------------------------------------------------------------
xi1n6  gb6 sel6 vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xi1p6  gb6 sel6 vdd vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
xi2n6  g6  gb6  a   a    sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49  as=0.49  pd=3.94  ps=3.94
xi2p6  g6  gb6  vdd vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49  as=0.49  pd=3.94  ps=3.94
xtie6  s6  g6   vdd vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xsw6a  s6  g6   a   a    sky130_fd_pr__nfet_01v8 w=36   l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xsw6b  s6  g6   a   a    sky130_fd_pr__nfet_01v8 w=36   l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xsw6c  s6  g6   a   a    sky130_fd_pr__nfet_01v8 w=36   l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xsw6d  s6  g6   a   a    sky130_fd_pr__nfet_01v8 w=36   l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xsw6e  s6  g6   a   a    sky130_fd_pr__nfet_01v8 w=36   l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xsw6f  s6  g6   a   a    sky130_fd_pr__nfet_01v8 w=36   l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58

.ends switches
