* ------------------------------------------------------------------------------
* switches.spice  MF source switches, gate drivers and band 1 current step
* ------------------------------------------------------------------------------

.subckt switches a s1 s2 s3 s4 s5 s6 sel1 sel2 sel3 sel4 sel5 sel6 nbias vdd vss

* The switch gate g_k swings between a and vdd. An off switch therefore sits at
* VGS = 0 while its PMOS tie parks the MF source at vdd and turns MF_k fully off.

* Device sizes, repeated for every band:
*   xi1n, xi1p  minimum-size inverter, only loads the select line
*   xi2n, xi2p  as wide as the switch gate needs, so the on gate holds vdd and
*               the off gates hold a at f0. A weak driver leaves the gate
*               capacitance of the switches as a loss at node a.
*   xtie        W=20, so an off source node stays at vdd at f0. A weak tie
*               leaves the junctions on s_k as a loss at node a.
*   xsw         one W=30 L=0.15 unit per MF unit, so gm_f * R_on is the same
*               in every band. Band 1 drops about 5 mV at fs_hot.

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
xtie1  s1  g1   vdd vdd  sky130_fd_pr__pfet_01v8 w=20   l=0.15 ad=5.8   as=5.8   pd=40.58 ps=40.58
xsw1a  s1  g1   a   a    sky130_fd_pr__nfet_01v8 w=30   l=0.15 nf=4 ad=4.35  as=4.35  pd=31.16 ps=31.16
xsw1b  s1  g1   a   a    sky130_fd_pr__nfet_01v8 w=30   l=0.15 nf=4 ad=4.35  as=4.35  pd=31.16 ps=31.16

* ------------------------------------------------------------------------------
* Band 2
* ------------------------------------------------------------------------------
xi1n2  gb2 sel2 vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xi1p2  gb2 sel2 vdd vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
xi2n2  g2  gb2  a   a    sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49  as=0.49  pd=3.94  ps=3.94
xi2p2  g2  gb2  vdd vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49  as=0.49  pd=3.94  ps=3.94
xtie2  s2  g2   vdd vdd  sky130_fd_pr__pfet_01v8 w=20   l=0.15 ad=5.8   as=5.8   pd=40.58 ps=40.58
xsw2a  s2  g2   a   a    sky130_fd_pr__nfet_01v8 w=30   l=0.15 nf=4 ad=4.35  as=4.35  pd=31.16 ps=31.16
xsw2b  s2  g2   a   a    sky130_fd_pr__nfet_01v8 w=30   l=0.15 nf=4 ad=4.35  as=4.35  pd=31.16 ps=31.16

* ------------------------------------------------------------------------------
* Band 3
* ------------------------------------------------------------------------------
xi1n3  gb3 sel3 vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xi1p3  gb3 sel3 vdd vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
xi2n3  g3  gb3  a   a    sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xi2p3  g3  gb3  vdd vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xtie3  s3  g3   vdd vdd  sky130_fd_pr__pfet_01v8 w=20   l=0.15 ad=5.8   as=5.8   pd=40.58 ps=40.58
xsw3a  s3  g3   a   a    sky130_fd_pr__nfet_01v8 w=30   l=0.15 nf=4 ad=4.35  as=4.35  pd=31.16 ps=31.16
xsw3b  s3  g3   a   a    sky130_fd_pr__nfet_01v8 w=30   l=0.15 nf=4 ad=4.35  as=4.35  pd=31.16 ps=31.16
xsw3c  s3  g3   a   a    sky130_fd_pr__nfet_01v8 w=30   l=0.15 nf=4 ad=4.35  as=4.35  pd=31.16 ps=31.16

* ------------------------------------------------------------------------------
* Band 4
* ------------------------------------------------------------------------------
xi1n4  gb4 sel4 vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xi1p4  gb4 sel4 vdd vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
xi2n4  g4  gb4  a   a    sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
xi2p4  g4  gb4  vdd vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
xtie4  s4  g4   vdd vdd  sky130_fd_pr__pfet_01v8 w=20   l=0.15 ad=5.8   as=5.8   pd=40.58 ps=40.58
xsw4a  s4  g4   a   a    sky130_fd_pr__nfet_01v8 w=30   l=0.15 nf=4 ad=4.35  as=4.35  pd=31.16 ps=31.16
xsw4b  s4  g4   a   a    sky130_fd_pr__nfet_01v8 w=30   l=0.15 nf=4 ad=4.35  as=4.35  pd=31.16 ps=31.16
xsw4c  s4  g4   a   a    sky130_fd_pr__nfet_01v8 w=30   l=0.15 nf=4 ad=4.35  as=4.35  pd=31.16 ps=31.16
xsw4d  s4  g4   a   a    sky130_fd_pr__nfet_01v8 w=30   l=0.15 nf=4 ad=4.35  as=4.35  pd=31.16 ps=31.16

* ------------------------------------------------------------------------------
* Band 5
* ------------------------------------------------------------------------------
xi1n5  gb5 sel5 vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xi1p5  gb5 sel5 vdd vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
xi2n5  g5  gb5  a   a    sky130_fd_pr__nfet_01v8 w=4.5  l=0.15 ad=1.3   as=1.3   pd=9.58  ps=9.58
xi2p5  g5  gb5  vdd vdd  sky130_fd_pr__pfet_01v8 w=4.5  l=0.15 ad=1.3   as=1.3   pd=9.58  ps=9.58
xtie5  s5  g5   vdd vdd  sky130_fd_pr__pfet_01v8 w=20   l=0.15 ad=5.8   as=5.8   pd=40.58 ps=40.58
xsw5a  s5  g5   a   a    sky130_fd_pr__nfet_01v8 w=30   l=0.15 nf=4 ad=4.35  as=4.35  pd=31.16 ps=31.16
xsw5b  s5  g5   a   a    sky130_fd_pr__nfet_01v8 w=30   l=0.15 nf=4 ad=4.35  as=4.35  pd=31.16 ps=31.16
xsw5c  s5  g5   a   a    sky130_fd_pr__nfet_01v8 w=30   l=0.15 nf=4 ad=4.35  as=4.35  pd=31.16 ps=31.16
xsw5d  s5  g5   a   a    sky130_fd_pr__nfet_01v8 w=30   l=0.15 nf=4 ad=4.35  as=4.35  pd=31.16 ps=31.16
xsw5e  s5  g5   a   a    sky130_fd_pr__nfet_01v8 w=30   l=0.15 nf=4 ad=4.35  as=4.35  pd=31.16 ps=31.16
xsw5f  s5  g5   a   a    sky130_fd_pr__nfet_01v8 w=30   l=0.15 nf=4 ad=4.35  as=4.35  pd=31.16 ps=31.16

* ------------------------------------------------------------------------------
* Band 6
* ------------------------------------------------------------------------------
xi1n6  gb6 sel6 vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xi1p6  gb6 sel6 vdd vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
xi2n6  g6  gb6  a   a    sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
xi2p6  g6  gb6  vdd vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
xtie6  s6  g6   vdd vdd  sky130_fd_pr__pfet_01v8 w=20   l=0.15 ad=5.8   as=5.8   pd=40.58 ps=40.58
xsw6a  s6  g6   a   a    sky130_fd_pr__nfet_01v8 w=30   l=0.15 nf=4 ad=4.35  as=4.35  pd=31.16 ps=31.16
xsw6b  s6  g6   a   a    sky130_fd_pr__nfet_01v8 w=30   l=0.15 nf=4 ad=4.35  as=4.35  pd=31.16 ps=31.16
xsw6c  s6  g6   a   a    sky130_fd_pr__nfet_01v8 w=30   l=0.15 nf=4 ad=4.35  as=4.35  pd=31.16 ps=31.16
xsw6d  s6  g6   a   a    sky130_fd_pr__nfet_01v8 w=30   l=0.15 nf=4 ad=4.35  as=4.35  pd=31.16 ps=31.16
xsw6e  s6  g6   a   a    sky130_fd_pr__nfet_01v8 w=30   l=0.15 nf=4 ad=4.35  as=4.35  pd=31.16 ps=31.16
xsw6f  s6  g6   a   a    sky130_fd_pr__nfet_01v8 w=30   l=0.15 nf=4 ad=4.35  as=4.35  pd=31.16 ps=31.16
xsw6g  s6  g6   a   a    sky130_fd_pr__nfet_01v8 w=30   l=0.15 nf=4 ad=4.35  as=4.35  pd=31.16 ps=31.16
xsw6h  s6  g6   a   a    sky130_fd_pr__nfet_01v8 w=30   l=0.15 nf=4 ad=4.35  as=4.35  pd=31.16 ps=31.16
xsw6i  s6  g6   a   a    sky130_fd_pr__nfet_01v8 w=30   l=0.15 nf=4 ad=4.35  as=4.35  pd=31.16 ps=31.16
xsw6j  s6  g6   a   a    sky130_fd_pr__nfet_01v8 w=30   l=0.15 nf=4 ad=4.35  as=4.35  pd=31.16 ps=31.16
xsw6k  s6  g6   a   a    sky130_fd_pr__nfet_01v8 w=30   l=0.15 nf=4 ad=4.35  as=4.35  pd=31.16 ps=31.16
xsw6l  s6  g6   a   a    sky130_fd_pr__nfet_01v8 w=30   l=0.15 nf=4 ad=4.35  as=4.35  pd=31.16 ps=31.16
xsw6m  s6  g6   a   a    sky130_fd_pr__nfet_01v8 w=30   l=0.15 nf=4 ad=4.35  as=4.35  pd=31.16 ps=31.16
xsw6n  s6  g6   a   a    sky130_fd_pr__nfet_01v8 w=30   l=0.15 nf=4 ad=4.35  as=4.35  pd=31.16 ps=31.16
xsw6o  s6  g6   a   a    sky130_fd_pr__nfet_01v8 w=30   l=0.15 nf=4 ad=4.35  as=4.35  pd=31.16 ps=31.16
xsw6p  s6  g6   a   a    sky130_fd_pr__nfet_01v8 w=30   l=0.15 nf=4 ad=4.35  as=4.35  pd=31.16 ps=31.16

* ------------------------------------------------------------------------------
* Band 1 current step
* ------------------------------------------------------------------------------
* While band 1 is selected, about 60 uA from vdd flows into a, so MF1 carries
* that much less than the a sink takes. Its VGS falls by about 25 mV, which MP
* needs at fs_hot, and band 1 gets a step of f0 below band 2 of the same size.
* The source is referred to vdd and its switch sits in the pocket, so at the
* other codes it adds no admittance to vss at a.
xjn    jp  nbias vss vss  sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
xjp    jp  jp   vdd vdd  sky130_fd_pr__pfet_01v8 w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
* 3.25 x the diode current
xinj   ji  jp   vdd vdd  sky130_fd_pr__pfet_01v8 w=26   l=1    nf=2 ad=3.77  as=3.77  pd=26.58 ps=26.58
* switched by the band 1 gate, so it turns on and off with MF1
xjsw   ji  g1   a   a    sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

.ends switches
