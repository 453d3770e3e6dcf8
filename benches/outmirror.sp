outmirror: copy current against a bench MP at the same gate voltage
* ------------------------------------------------------------------------------
* outmirror.sp  copy current against a bench MP at the same gate voltage
* ------------------------------------------------------------------------------
* Node a is set by a loop that gives the bench MP the b sink's current at its
* own VSD of 0.55 V, as in the core. The block's out is held at node a, where
* the next section's input sits. The block's vdd current is the copy's plus
* that of xsrc, whose drain is the only DC path out of the block's a pin. That
* pin is fed through vsrc, and the copy's current is the vdd current less the
* current in vsrc. The gates of xrc and xtrr on vdd draw no DC current. The
* copy has 13 of MP's fingers against MP's 12, so its error is taken against
* 13/12 of the bench MP's current.

.param vsd_mp=0.55

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd     vdd    0      {vdd}
vblock  vdd    vdd_block 0
iref    vdd    nbias  20u
xdiode  nbias  nbias  0      0      sky130_fd_pr__nfet_01v8 w=8   l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* copy cascode line of the bias block
xps     pcasc  nbias  0      0      sky130_fd_pr__nfet_01v8 w=8   l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpd     pcasc  pcasc  vdd    vdd    sky130_fd_pr__pfet_01v8 w=6   l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ------------------------------------------------------------------------------
* Bench MP and its b sink
* ------------------------------------------------------------------------------
* The b sink's gate sits on nbias. Its filter in the core holds only gates, so
* at the operating point that gate is at nbias too. The loop moves a until b
* sits vsd_mp below vdd.
vmp     vdd    vdd_mp 0
xmp     b      a      vdd_mp vdd    sky130_fd_pr__pfet_01v8 w=120 l=1 nf=12 ad=17.4 as=17.4 pd=123.48 ps=123.48
xsb     b      nbias  0      0      sky130_fd_pr__nfet_01v8 w=120 l=1 nf=12 ad=17.4 as=17.4 pd=123.48 ps=123.48
vbref   bref   0      {vdd - vsd_mp}
eloop   a      0      b      bref   1e4

* ------------------------------------------------------------------------------
* Block under test
* ------------------------------------------------------------------------------
vsrc    a_block a      0
xout    a_block out    nbias  pcasc  vdd_block 0 outmirror
eout    out_hold 0    a      0      1
vout    out_hold out  0

* Saved vectors
.save v(vdd) v(a) v(b) v(pcasc) i(vblock) i(vsrc) i(vmp)

.control
set num_threads=1
op
let i_src = i(vsrc)
let i_copy = i(vblock) - i_src
let i_mp = i(vmp)
let ratio = 13/12
let error = 100*(i_copy - ratio*i_mp)/(ratio*i_mp)
let vsd = v(vdd) - v(b)
let ua_copy = i_copy*1e6
let ua_mp = i_mp*1e6
let ua_src = i_src*1e6
let va = v(a)
let vpcasc = v(pcasc)
echo "copy_ua = $&ua_copy"
echo "mp_ua = $&ua_mp"
echo "src_ua = $&ua_src"
echo "mp_vsd_v = $&vsd"
echo "a_v = $&va"
echo "pcasc_v = $&vpcasc"
echo "copy_error_pct = $&error"
.endc
.end
