* ------------------------------------------------------------------------------
* fixture.spice  source stage, load and code pins for the benches
* ------------------------------------------------------------------------------
* The band code is the global parameter code. Where next is 0 to 7, the code
* pins move to it at time at, with 0.2 ns edges. References ramp with vdd over
* the first microsecond where ramp=1, and are constant where ramp=0. All three
* references carry the global parameter iref (20 uA unless a run sets it).

.func code_bit(value, bit) {floor(value/pow(2, bit)) - 2*floor(value/pow(2, bit + 1))}
.param iref=20u

* Fixture
* The IP runs from vdd_ip, whose 0 V sense source stays in the deck. The source
* stage is a preceding biquad at the same code, whose output drives in, so it
* follows the IP's sizes. The load is a second biquad at the same code. Its own
* output returns to a node held 1.1 V below vdd, near its input level, so that
* it follows a supply tone. Source stage and load have their own references.
.subckt fixture in out load vdd vdd_ip vss ramp=0 next=-1 at=1
iref_ip     vdd_ip iref_ip     dc {iref} pwl(0 {iref*(1 - ramp)} 1u {iref})
xdut        in out iref_ip dut2 dut1 dut0 vdd_ip vss biquad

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
.ends fixture

* One section alone
* The section and its load share vdd, each with its own reference, and nothing
* precedes the section. The bench drives in with its own current source and
* source capacitance.
.subckt fixture_alone in out load vdd vss
iref_ip     vdd    iref_ip     dc {iref}
xdut        in out iref_ip dut2 dut1 dut0 vdd vss biquad

iref_load   vdd    iref_load   dc {iref}
xload       load load_out iref_load dut2 dut1 dut0 vdd vss biquad
vterm       vdd    load_out    1.1

* Code pins through 1 kOhm
vcode2 pin2 vss {vdd*code_bit(code, 2)}
vcode1 pin1 vss {vdd*code_bit(code, 1)}
vcode0 pin0 vss {vdd*code_bit(code, 0)}
rcode2 pin2 dut2 1k
rcode1 pin1 dut1 1k
rcode0 pin0 dut0 1k
.ends fixture_alone
