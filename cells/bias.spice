* ------------------------------------------------------------------------------
* bias.spice  sink, cascode and copy-cascode bias lines
* ------------------------------------------------------------------------------
* The reference current enters the nbias diode directly, so the iref pin of
* the biquad is the nbias line.

.subckt bias nbias ncasc pcasc vdd vss

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* Unit of every nbias mirror. L=1 lowers the sinks' VDSAT, so that the a sink
* and the cancel sink stay out of triode with node a at 0.25 V (ss_cold,
* sf_cold), where their drain admittance set the supply rejection. W=8 keeps
* twice the area of a W=4 L=1 diode, because this diode's mismatch moves every
* sink current. Same model bin as the W=10 L=1 sink fingers.
xnb    nbias nbias vss   vss  sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58

* ------------------------------------------------------------------------------
* Copy cascode line
* ------------------------------------------------------------------------------
* 20 uA, one reference unit
xps    pcasc nbias vss   vss  sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
* W=6 raises the copy VSD to 0.43 V at tt, nearer MP's 0.50 to 0.63 V, while
* xps keeps 75 mV of margin at sf_cold
xpd    pcasc pcasc vdd   vdd  sky130_fd_pr__pfet_01v8 w=6    l=1    ad=1.74  as=1.74  pd=12.58  ps=12.58

* ------------------------------------------------------------------------------
* Sink cascode line
* ------------------------------------------------------------------------------
* The ncasc line sits one cascode VGS above rep, a replica of node a, so the
* sink under the b cascode runs at the VDS of the cancel sink at every corner.
* Its 10 uA source has a low-VOV gate line of its own, because the pcasc line
* left it in triode at 1.62 V.
xnp    nline nbias vss   vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58
xpn    nline nline vdd   vdd  sky130_fd_pr__pfet_01v8 w=32   l=1    ad=9.28  as=9.28  pd=64.58  ps=64.58
xns    ncasc nline vdd   vdd  sky130_fd_pr__pfet_01v8 w=32   l=1    ad=9.28  as=9.28  pd=64.58  ps=64.58
* W=0.6 keeps bs within 60 mV of node a at every corner
xnd    ncasc ncasc rep   vss  sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.17  as=0.17  pd=1.78   ps=1.78
* MP at 1/60 of its current, so rep sits 35 to 55 mV above node a
xrp    rep   rep   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.58  as=0.58  pd=4.58   ps=4.58
* 15 uA, the ncasc current and the replica's
xrs    rep   nbias vss   vss  sky130_fd_pr__nfet_01v8 w=6    l=1    ad=1.74  as=1.74  pd=12.58  ps=12.58

* ------------------------------------------------------------------------------
* Bypass
* ------------------------------------------------------------------------------
* About 5 pF on nbias. Every sink gate that a supply-following drain couples
* into has a filter of its own, so this only bounds the reference's own noise
* and ripple. More would cost start-up, because iref alone charges it.
xcnb1  vss   nbias vss   vss  sky130_fd_pr__nfet_01v8 w=30   l=12   ad=8.7   as=8.7   pd=60.58  ps=60.58
xcnb2  vss   nbias vss   vss  sky130_fd_pr__nfet_01v8 w=30   l=12   ad=8.7   as=8.7   pd=60.58  ps=60.58
* About 6.5 pF on ncasc. The b cascode's gate must not follow the supply tone,
* which its drain junction couples in. Start-up allows it, because the 10 uA
* line charges it in about 0.5 us.
xcnc   vss   ncasc vss   vss  sky130_fd_pr__nfet_01v8 w=20   l=10   ad=5.8   as=5.8   pd=40.58  ps=40.58
xcnc1  vss   ncasc vss   vss  sky130_fd_pr__nfet_01v8 w=30   l=12   ad=8.7   as=8.7   pd=60.58  ps=60.58
xcnc2  vss   ncasc vss   vss  sky130_fd_pr__nfet_01v8 w=30   l=12   ad=8.7   as=8.7   pd=60.58  ps=60.58
* about 1.3 pF from pcasc to vdd, so the copy cascode gate follows a supply tone
xcpc   vdd   pcasc vdd   vdd  sky130_fd_pr__pfet_01v8 w=20   l=20   ad=5.8   as=5.8   pd=40.58  ps=40.58

.ends bias
