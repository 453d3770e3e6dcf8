channel psrr_strip: supply tone with an identical section before the channel
* ------------------------------------------------------------------------------
* psrr_strip.sp  channel supply rejection after an identical section
* ------------------------------------------------------------------------------
.include $ROOT/cells/biquad.spice
.include $ROOT/cells/channel.spice
.include $ROOT/benches/channel/fixture.spice

.param code=0

* Supplies and fixture, one tone on the vdd that every section shares
vsupply vdd    0      dc {vdd} ac 0
vip     vdd    vdd_ip 0
xfix    in     out    load vdd vdd_ip 0 channel_fixture
vout    out    load   0
iin     0      in     dc 0 ac 0

* Saved vectors
.save i(vout)

.control
set num_threads=1

* Input tone, 20 uA, then the supply tone, 20 mV, at f0
alter iin acmag = 20u
ac dec 400 10meg 1g
let mag = abs(i(vout))
let slope = deriv(mag)
meas ac fpeak when slope=0 fall=1
meas ac level find mag at=fpeak
set f0 = $&fpeak
set signal = $&level
alter iin acmag = 0
alter vsupply acmag = 0.02
ac lin 1 $f0 $f0
let supply = abs(i(vout))
let psrr_strip_db = 20*log10($signal/supply)
echo "psrr_strip_db = $&psrr_strip_db"
.endc
.end
