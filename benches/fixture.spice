* ------------------------------------------------------------------------------
* fixture.spice  source stage, load and code pins for the benches
* ------------------------------------------------------------------------------
* The band code is the global parameter code. Where next is 0 to 7, the code
* pins move to it at time at, with 0.2 ns edges. References ramp with vdd over
* the first microsecond where ramp=1, and are constant where ramp=0.

.func code_bit(value, bit) {floor(value/pow(2, bit)) - 2*floor(value/pow(2, bit + 1))}

* Source stage
* An output mirror with its own bias, held at MP's current by a replica of MP
* over a copy of the sink on a. The replica sizes follow cells/core.spice.
.subckt source_stage out vdd vss ramp=0
iref     vdd  nbias dc 20u pwl(0 {20u*(1 - ramp)} 1u 20u)
xbias    nbias ncasc pcasc vdd vss bias
xreplica gate gate  vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
xsink    gate nbias vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
xout     gate out nbias pcasc vdd vss outmirror
.ends source_stage

* Fixture
* The IP runs from vdd_ip, whose 0 V sense source stays in the deck. The load
* is a second biquad at the same code. Its own output returns to a node held
* 1.1 V below vdd, near its input level, so that it follows a supply tone.
.subckt fixture in out load vdd vdd_ip vss ramp=0 next=-1 at=1
iref_ip   vdd_ip iref_ip dc 20u pwl(0 {20u*(1 - ramp)} 1u 20u)
xdut      in out iref_ip dut2 dut1 dut0 vdd_ip vss biquad
xsource   in vdd vss source_stage ramp={ramp}
iref_load vdd iref_load dc 20u pwl(0 {20u*(1 - ramp)} 1u 20u)
xload     load load_out iref_load dut2 dut1 dut0 vdd vss biquad
vterm     vdd load_out 1.1

* Code pins through 1 kOhm
.param final = {next < 0 ? code : next}
vcode2 pin2 vss pwl(0 {vdd*code_bit(code, 2)} {at} {vdd*code_bit(code, 2)} {at + 0.2n} {vdd*code_bit(final, 2)})
vcode1 pin1 vss pwl(0 {vdd*code_bit(code, 1)} {at} {vdd*code_bit(code, 1)} {at + 0.2n} {vdd*code_bit(final, 1)})
vcode0 pin0 vss pwl(0 {vdd*code_bit(code, 0)} {at} {vdd*code_bit(code, 0)} {at + 0.2n} {vdd*code_bit(final, 0)})
rcode2 pin2 dut2 1k
rcode1 pin1 dut1 1k
rcode0 pin0 dut0 1k
.ends fixture
