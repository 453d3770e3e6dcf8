* ------------------------------------------------------------------------------
* fixture.spice  source stage, load and code pins for the benches
* ------------------------------------------------------------------------------
* The band code is the global parameter code. References ramp with vdd over
* the first microsecond where ramp=1, and are constant where ramp=0.

* Source stage
* An output mirror with its own bias, held at MP's current by a replica of MP
* over a copy of the sink on a. The replica sizes follow cells/core.spice.
.subckt source_stage out vdd vss ramp=0
iref     vdd  nbias dc 20u pwl(0 {20u*(1 - ramp)} 1u 20u)
xbias    nbias ncasc pcasc vdd vss bias
xreplica gate gate  vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.6 ad=69.6 as=69.6 pd=480.58 ps=480.58
xsink    gate nbias vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
xout     gate out nbias pcasc vdd vss outmirror
.ends source_stage

* Fixture
* The IP runs from vdd_ip, whose 0 V sense source stays in the deck. The load
* is a second biquad at the same code. Its own output returns to a node held
* 1.1 V below vdd, near its input level, so that it follows a supply tone.
.subckt fixture in out load vdd vdd_ip vss ramp=0
iref_ip   vdd_ip iref_ip dc 20u pwl(0 {20u*(1 - ramp)} 1u 20u)
xdut      in out iref_ip dut2 dut1 dut0 vdd_ip vss biquad
xsource   in vdd vss source_stage ramp={ramp}
iref_load vdd iref_load dc 20u pwl(0 {20u*(1 - ramp)} 1u 20u)
xload     load load_out iref_load dut2 dut1 dut0 vdd vss biquad
vterm     vdd load_out 1.1

* Code pins through 1 kOhm
vcode2 pin2 vss {vdd*floor(code/4)}
vcode1 pin1 vss {vdd*(floor(code/2) - 2*floor(code/4))}
vcode0 pin0 vss {vdd*(code - 2*floor(code/2))}
rcode2 pin2 dut2 1k
rcode1 pin1 dut1 1k
rcode0 pin0 dut0 1k
.ends fixture
