psrr: supply tone against input tone at f0, code 0
* ------------------------------------------------------------------------------
* psrr.sp  supply tone against input tone at f0, code 0
* ------------------------------------------------------------------------------
.include $ROOT/cells/biquad.spice
.include $ROOT/benches/fixture.spice

.param code=0

* Supplies and fixture
* The tone sits on the one vdd that the IP, the source stage and the load share.
vsupply vdd    0      dc {vdd} ac 0
vip     vdd    vdd_ip 0
xfix    in     out    load vdd vdd_ip 0 fixture
vout    out    load   0
iin     0      in     dc 0 ac 20u

.control
set num_threads=1
setplot const
let out_signal = 0
let out_supply = 0

* Input tone, 20 uA
ac dec 400 10meg 1g
let mag = abs(i(vout))
let slope = deriv(mag)
meas ac fpeak when slope=0 fall=1
meas ac out_signal find mag at=fpeak
set f0 = $&fpeak
let const.out_signal = out_signal

* Supply tone, 20 mV
alter iin acmag = 0
alter vsupply acmag = 0.02
ac dec 400 10meg 1g
let mag = abs(i(vout))
meas ac out_supply find mag at=$f0
let const.out_supply = out_supply

setplot const
let psrr_db = 20*log10(out_signal/out_supply)
echo "psrr_db = $&psrr_db"
.endc
.end
