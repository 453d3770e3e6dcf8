bias: margin of nbias, ncasc and pcasc into their design windows
* ------------------------------------------------------------------------------
* bias.sp  margin of nbias, ncasc and pcasc into their design windows
* ------------------------------------------------------------------------------
* The block is fed 20 uA into nbias, and its three lines bias bench copies of
* the devices that they bias in the core and the output mirror. Node a is set
* by a loop that gives the bench MP the cascoded b sink's current at MP's VSD
* of 0.55 V, and the copy's out is held at node a.
*
* Each window edge is the line voltage at which one biased device reaches
* VDSAT. VDSAT and the source of a cascode follow their gate line about one for
* one, so an edge lies a device's saturation margin away from the line.
*
*   nbias  high  the a sink (W=120 L=1 nf=12) at VDS = v(a), the lowest drain
*                of any sink; the cancel sink sits at the same VDS. There is
*                no low edge, because a lower nbias only lowers VDSAT.
*   ncasc  low   the b sink under the cascode, whose drain bs follows ncasc
*          high  the b cascode, whose drain b is held by MP
*   pcasc  low   the copy cascode, whose source oc follows pcasc, into out
*          high  the copy, whose drain oc follows pcasc

.param vsd_mp=0.55

* ------------------------------------------------------------------------------
* Supplies and block under test
* ------------------------------------------------------------------------------
vdd     vdd    0      {vdd}
iref    vdd    nbias  20u
xbias   nbias  ncasc  pcasc  vdd    0      bias

* ------------------------------------------------------------------------------
* Bench copies of the biased devices
* ------------------------------------------------------------------------------
* The sink gates sit on nbias, and the gate filters of the core are left out.
* A filtered line holds only gates, so its resistor carries no DC current and
* at the operating point each sink gate is at nbias, with the same load on the
* line as here.

* MP and the cascoded b sink, the loop moves a until b sits vsd_mp below vdd
xmp     b      a      vdd    vdd    sky130_fd_pr__pfet_01v8 w=120  l=1    nf=12 ad=17.4 as=17.4 pd=123.48 ps=123.48
xsbc    b      ncasc  bs     0      sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 nf=2  ad=1.52 as=1.52 pd=11.08  ps=11.08
xsb     bs     nbias  0      0      sky130_fd_pr__nfet_01v8 w=120  l=1    nf=12 ad=17.4 as=17.4 pd=123.48 ps=123.48
vbref   bref   0      {vdd - vsd_mp}
eloop   a      0      b      bref   1e4

* a sink at node a, and the output mirror's source into a from pcasc
xsa     a      nbias  0      0      sky130_fd_pr__nfet_01v8 w=120  l=1    nf=12 ad=17.4 as=17.4 pd=123.48 ps=123.48
xsrc    a      pcasc  vdd    vdd    sky130_fd_pr__pfet_01v8 w=14   l=1          ad=4.06 as=4.06 pd=28.58  ps=28.58

* output copy and its cascode into out, held at node a
xcp     oc     a      vdd    vdd    sky130_fd_pr__pfet_01v8 w=120  l=1    nf=12 ad=17.4 as=17.4 pd=123.48 ps=123.48
xcc     out    pcasc  oc     vdd    sky130_fd_pr__pfet_01v8 w=100  l=0.15       ad=29   as=29   pd=200.58 ps=200.58
eout    out    0      a      0      1

* Saved vectors
.save v(vdd) v(nbias) v(ncasc) v(pcasc) v(a) v(b) v(bs) v(oc) v(out)

.control
set num_threads=1
op

* saturation margins of the bench devices (the PMOS report VSD and VSDSAT).
* The probes name only the deck's own devices, which stand outside the block
* under test; the extracted bias block is reached through its lines alone, so
* the renumbering of its devices by extraction leaves these names in place.
let sink_a = v(a) - @m.xsa.msky130_fd_pr__nfet_01v8[vdsat]
let sink_b = v(bs) - @m.xsb.msky130_fd_pr__nfet_01v8[vdsat]
let cascode_b = v(b) - v(bs) - @m.xsbc.msky130_fd_pr__nfet_01v8[vdsat]
let cascode_copy = v(oc) - v(out) - @m.xcc.msky130_fd_pr__pfet_01v8[vdsat]
let copy = v(vdd) - v(oc) - @m.xcp.msky130_fd_pr__pfet_01v8[vdsat]

* windows
let nbias_high = v(nbias) + sink_a
let ncasc_low = v(ncasc) - sink_b
let ncasc_high = v(ncasc) + cascode_b
let pcasc_low = v(pcasc) - cascode_copy
let pcasc_high = v(pcasc) + copy
echo "nbias_v = $&v(nbias)  window below $&nbias_high"
echo "ncasc_v = $&v(ncasc)  window $&ncasc_low to $&ncasc_high"
echo "pcasc_v = $&v(pcasc)  window $&pcasc_low to $&pcasc_high"
let node_a = v(a)
echo "a_v = $&node_a"

* margins into the windows, one figure for all three lines
let nbias_mv = 1000*(nbias_high - v(nbias))
let ncasc_mv = 1000*min(v(ncasc) - ncasc_low, ncasc_high - v(ncasc))
let pcasc_mv = 1000*min(v(pcasc) - pcasc_low, pcasc_high - v(pcasc))
echo "line_margin_mv = $&nbias_mv"
echo "  nbias"
echo "line_margin_mv = $&ncasc_mv"
echo "  ncasc"
echo "line_margin_mv = $&pcasc_mv"
echo "  pcasc"
.endc
.end
