* ------------------------------------------------------------------------------
* outmirror.spice  output current copy of the gyrator PMOS
* ------------------------------------------------------------------------------

.subckt outmirror a out nbias pcasc vdd vss

* ------------------------------------------------------------------------------
* Copy
* ------------------------------------------------------------------------------
* MP's finger of 10 um, 13 fingers against MP's 12, so the copy carries 13/12
* of MP's current at the same VSG and takes the same model bin. The odd row
* ends on an oc column, so the dummy at that end is shorted to oc.
xcp    oc    a     vdd   vdd  sky130_fd_pr__pfet_01v8 w=130 l=1    nf=13 ad=18.85 as=18.85 pd=133.77 ps=133.77
* The cascode gate sits on pcasc and not on a. With the gate on a the copy is
* starved of VSD at ss_cold.
xcc    out   pcasc oc    vdd  sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29    as=29    pd=200.58 ps=200.58

* ------------------------------------------------------------------------------
* Cancel sink
* ------------------------------------------------------------------------------
* The b sink's finger of W=10 L=1, 13 fingers, so it takes the copy's current
* and the output carries no DC current
xcs    out   nbias_c vss   vss  sky130_fd_pr__nfet_01v8 w=130 l=1    nf=13 ad=20.3  as=20.3  pd=144.06 ps=144.06

* Gate filter, as for the core's sinks, because this drain follows vdd too
xrc    nbias vdd   nbias_c vss  sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58  as=0.58  pd=4.58   ps=4.58
xcfc1  vss   nbias_c vss   vss  sky130_fd_pr__nfet_01v8 w=20  l=10   ad=5.8   as=5.8   pd=40.58  ps=40.58
xcfc2  vss   nbias_c vss   vss  sky130_fd_pr__nfet_01v8 w=20  l=10   ad=5.8   as=5.8   pd=40.58  ps=40.58
xcfc3  vss   nbias_c vss   vss  sky130_fd_pr__nfet_01v8 w=20  l=10   ad=5.8   as=5.8   pd=40.58  ps=40.58
xcfc4  vss   nbias_c vss   vss  sky130_fd_pr__nfet_01v8 w=20  l=10   ad=5.8   as=5.8   pd=40.58  ps=40.58

* ------------------------------------------------------------------------------
* Source into a
* ------------------------------------------------------------------------------
* 2.3 units of the a sink's 15 (W/L 14 against the pcasc diode's 6), so that MF
* carries about 12.7 units, near the 12.5 of a sink without a source. Its drain
* junction and output conductance sit between a and vdd, which move together,
* so it adds no supply current.
xsrc   a     pcasc vdd   vdd  sky130_fd_pr__pfet_01v8 w=14  l=1    ad=4.06  as=4.06  pd=28.58  ps=28.58

* ------------------------------------------------------------------------------
* Balance trim
* ------------------------------------------------------------------------------
* The section's own supply error must sit in quadrature near half the current
* that 50 fF at in draws, so that a source with 50 fF to vss or to vdd stays
* 30 dB down. Out follows vdd through the next section's input, so admittance
* from out to vss draws supply current into the output. About 12 fF (2.5 um
* side, set from the drawn macro's extraction, whose wire at out is about
* 8 fF against the 20 fF estimate that it replaced) sets the quadrature part. An nfet of 9 to 23 uS over the corners
* (14.8 uS at tt, margins bench, schematic), through 0.24 pF so that no DC
* current flows, takes out the in-phase part that the sinks leave, and its
* conductance grows from the slow to the fast corner as that part does.
xtrim  out   vss   sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xtrc   out   trim  sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xtrr   trim  vdd   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=7    ad=0.12  as=0.12  pd=1.42   ps=1.42

.ends outmirror
