* ------------------------------------------------------------------------------
* bias.spice  sink, cascode and copy-cascode bias lines
* ------------------------------------------------------------------------------
* The reference current enters the nbias diode directly, so the iref pin of
* the biquad is the nbias line.

.subckt bias nbias ncasc pcasc vdd vss

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* 1:15 with the W=60 L=1 sinks
xnb    nbias nbias vss   vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58

* ------------------------------------------------------------------------------
* Copy cascode line
* ------------------------------------------------------------------------------
* 20 uA, same unit as the reference diode
xps    pcasc nbias vss   vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58
* VSG sets the copy VSD to about 0.33 V at tt, between MP's VSD at codes 0 and 5
xpd    pcasc pcasc vdd   vdd  sky130_fd_pr__pfet_01v8 w=12   l=1    ad=3.48  as=3.48  pd=24.58  ps=24.58

* ------------------------------------------------------------------------------
* Sink cascode line
* ------------------------------------------------------------------------------
* half the copy cascode line's current, 10 uA
xns    ncasc pcasc vdd   vdd  sky130_fd_pr__pfet_01v8 w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
* long diode, so the W=10.5 L=0.15 cascode on b leaves about 0.35 V across the
* sink under it
xnd    ncasc ncasc vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=3  ad=0.12  as=0.12  pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* Bypass
* ------------------------------------------------------------------------------
* About 20 pF on nbias. The sink overlaps on a and out couple the supply into
* nbias, and every sink turns that ripple into current. The value is bounded by
* start-up, because iref alone charges it.
xcnb1  vss   nbias vss   vss  sky130_fd_pr__nfet_01v8 w=30   l=12   ad=8.7   as=8.7   pd=60.58  ps=60.58
xcnb2  vss   nbias vss   vss  sky130_fd_pr__nfet_01v8 w=30   l=12   ad=8.7   as=8.7   pd=60.58  ps=60.58
xcnb3  vss   nbias vss   vss  sky130_fd_pr__nfet_01v8 w=30   l=12   ad=8.7   as=8.7   pd=60.58  ps=60.58
xcnb4  vss   nbias vss   vss  sky130_fd_pr__nfet_01v8 w=30   l=12   ad=8.7   as=8.7   pd=60.58  ps=60.58
xcnb5  vss   nbias vss   vss  sky130_fd_pr__nfet_01v8 w=30   l=12   ad=8.7   as=8.7   pd=60.58  ps=60.58
xcnb6  vss   nbias vss   vss  sky130_fd_pr__nfet_01v8 w=30   l=12   ad=8.7   as=8.7   pd=60.58  ps=60.58
xcnb7  vss   nbias vss   vss  sky130_fd_pr__nfet_01v8 w=30   l=12   ad=8.7   as=8.7   pd=60.58  ps=60.58
xcnb8  vss   nbias vss   vss  sky130_fd_pr__nfet_01v8 w=30   l=12   ad=8.7   as=8.7   pd=60.58  ps=60.58
* about 1.5 pF on ncasc
xcnc   vss   ncasc vss   vss  sky130_fd_pr__nfet_01v8 w=20   l=10   ad=5.8   as=5.8   pd=40.58  ps=40.58
* about 1.3 pF from pcasc to vdd, so the copy cascode gate follows a supply tone
xcpc   vdd   pcasc vdd   vdd  sky130_fd_pr__pfet_01v8 w=20   l=20   ad=5.8   as=5.8   pd=40.58  ps=40.58

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
* Estimated wire load, to drop when the block is drawn
cwire_nbias  nbias  vss  40f
cwire_ncasc  ncasc  vss  15f
cwire_pcasc  pcasc  vdd  15f

.ends bias
