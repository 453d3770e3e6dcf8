* ------------------------------------------------------------------------------
* outmirror.spice  output current copy of the gyrator PMOS
* ------------------------------------------------------------------------------

.subckt outmirror a out nbias pcasc vdd vss

* ------------------------------------------------------------------------------
* Copy
* ------------------------------------------------------------------------------
* identical to MP as drawn, 24 fingers of 10 um with shared diffusion, so the
* copy carries MP's current at the same VSG and takes the same model bin
xcp    oc    a     vdd   vdd  sky130_fd_pr__pfet_01v8 w=240 l=0.6  nf=24 ad=34.8  as=34.8  pd=247    ps=247
* The cascode gate sits on pcasc and not on a. With the gate on a the copy is
* starved of VSD at ss_cold.
xcc    out   pcasc oc    vdd  sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29    as=29    pd=200.58 ps=200.58

* ------------------------------------------------------------------------------
* Cancel sink
* ------------------------------------------------------------------------------
* identical to the sink on a as drawn, 6 fingers of 10 um, so the output
* carries no DC current
xcs    out   nbias vss   vss  sky130_fd_pr__nfet_01v8 w=60  l=1    nf=6  ad=8.7   as=8.7   pd=61.74  ps=61.74

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
* Estimated wire load, to drop when the block is drawn
cwire_a    a    vdd  10f
cwire_oc   oc   vdd  5f
cwire_out  out  vdd  20f

.ends outmirror
