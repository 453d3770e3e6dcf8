* ------------------------------------------------------------------------------
* fixture.spice  source stage, load and code pins for the channel benches
* ------------------------------------------------------------------------------
* As the section's fixture: the band code is the global parameter code, and
* where next is 0 to 7 the code pins move to it at time at, with 0.2 ns edges.
* References ramp with vdd over the first microsecond where ramp=1.

.func code_bit(value, bit) {floor(value/pow(2, bit)) - 2*floor(value/pow(2, bit + 1))}
.param iref=20u

* Channel between an identical preceding section and an identical load
* The channel runs from vdd_ip, whose 0 V sense source stays in the deck. The
* load's own output returns to a node held 1.1 V below vdd.
.subckt channel_fixture in out load vdd vdd_ip vss ramp=0 next=-1 at=1
iref_first  vdd_ip iref_first  dc {iref} pwl(0 {iref*(1 - ramp)} 1u {iref})
iref_second vdd_ip iref_second dc {iref} pwl(0 {iref*(1 - ramp)} 1u {iref})
xdut        in out iref_first iref_second dut2 dut1 dut0 vdd_ip vss channel

iref_source vdd    iref_source dc {iref} pwl(0 {iref*(1 - ramp)} 1u {iref})
xsource     source_in in iref_source dut2 dut1 dut0 vdd vss biquad

iref_load   vdd    iref_load   dc {iref} pwl(0 {iref*(1 - ramp)} 1u {iref})
xload       load load_out iref_load dut2 dut1 dut0 vdd vss biquad
vterm       vdd    load_out    1.1

* Code pins through 1 kOhm
.param final = {next < 0 ? code : next}
vcode2 pin2 vss pwl(0 {vdd*code_bit(code, 2)} {at} {vdd*code_bit(code, 2)} {at + 0.2n} {vdd*code_bit(final, 2)})
vcode1 pin1 vss pwl(0 {vdd*code_bit(code, 1)} {at} {vdd*code_bit(code, 1)} {at + 0.2n} {vdd*code_bit(final, 1)})
vcode0 pin0 vss pwl(0 {vdd*code_bit(code, 0)} {at} {vdd*code_bit(code, 0)} {at + 0.2n} {vdd*code_bit(final, 0)})
rcode2 pin2 dut2 1k
rcode1 pin1 dut1 1k
rcode0 pin0 dut0 1k
.ends channel_fixture

* Channel alone
* Nothing precedes the channel. The bench drives in with its own current source
* and source capacitance.
.subckt channel_alone in out load vdd vss
iref_first  vdd    iref_first  dc {iref}
iref_second vdd    iref_second dc {iref}
xdut        in out iref_first iref_second dut2 dut1 dut0 vdd vss channel

iref_load   vdd    iref_load   dc {iref}
xload       load load_out iref_load dut2 dut1 dut0 vdd vss biquad
vterm       vdd    load_out    1.1

vcode2 pin2 vss {vdd*code_bit(code, 2)}
vcode1 pin1 vss {vdd*code_bit(code, 1)}
vcode0 pin0 vss {vdd*code_bit(code, 0)}
rcode2 pin2 dut2 1k
rcode1 pin1 dut1 1k
rcode0 pin0 dut0 1k
.ends channel_alone
