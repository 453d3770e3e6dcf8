* ------------------------------------------------------------------------------
* outmirror.spice  output current copy of the gyrator PMOS
* ------------------------------------------------------------------------------

.subckt outmirror a out nbias pcasc vdd vss

* ------------------------------------------------------------------------------
* Copy
* ------------------------------------------------------------------------------
* identical to MP as drawn, 12 fingers of 10 um with shared diffusion, so the
* copy carries MP's current at the same VSG and takes the same model bin
xcp    oc    a     vdd   vdd  sky130_fd_pr__pfet_01v8 w=120 l=1    nf=12 ad=17.4  as=17.4  pd=123.48 ps=123.48
* The cascode gate sits on pcasc and not on a. With the gate on a the copy is
* starved of VSD at ss_cold.
xcc    out   pcasc oc    vdd  sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29    as=29    pd=200.58 ps=200.58

* ------------------------------------------------------------------------------
* Cancel sink
* ------------------------------------------------------------------------------
* identical to the b sink as drawn, 12 fingers of W=10 L=2, so it takes MP's
* current and the output carries no DC current
xcs    out   nbias vss   vss  sky130_fd_pr__nfet_01v8 w=120 l=2    nf=12 ad=17.4  as=17.4  pd=123.48 ps=123.48

.ends outmirror
