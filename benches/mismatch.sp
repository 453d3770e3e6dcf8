mismatch: top-band f0 of one mismatch sample
* ------------------------------------------------------------------------------
* mismatch.sp  top-band f0 of one mismatch sample
* ------------------------------------------------------------------------------
.include $ROOT/cells/biquad.spice
.include $ROOT/benches/fixture.spice

.param code=0

* Supplies and fixture
vsupply vdd    0      {vdd}
vip     vdd    vdd_ip 0
xfix    in     out    load vdd vdd_ip 0 fixture
vout    out    load   0
iin     0      in     dc 0 ac 1

* Saved vectors
.save i(vout)

.control
set num_threads=1
ac dec 400 10meg 1g
let mag = abs(i(vout))
let slope = deriv(mag)
meas ac fpeak when slope=0 fall=1
let f0_top_mhz = fpeak/1e6
echo "f0_top_mhz = $&f0_top_mhz"
.endc
.end
