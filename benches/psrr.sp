psrr: supply tone against input tone at f0, code 0
* ------------------------------------------------------------------------------
* psrr.sp  supply tone against input tone at f0, code 0
* ------------------------------------------------------------------------------
.include $ROOT/cells/biquad.spice
.include $ROOT/benches/fixture.spice

.param code=0

* Supplies and fixture
* The shared tone sits on the one vdd that the IP, the source stage and the
* load share. The IP's own tone sits on vip alone, with the neighbours quiet.
vsupply vdd    0      dc {vdd} ac 0
vip     vdd    vdd_ip dc 0     ac 0
xfix    in     out    load vdd vdd_ip 0 fixture
vout    out    load   0
iin     0      in     dc 0 ac 20u

.control
set num_threads=1
setplot const
let out_signal = 0
let out_shared = 0
let out_ip = 0

* Input tone, 20 uA
ac dec 400 10meg 1g
let mag = abs(i(vout))
let slope = deriv(mag)
let fpeak = 0
let level = 0
meas ac fpeak when slope=0 fall=1
if fpeak > 0
  meas ac level find mag at=fpeak
  let const.out_signal = level
end
set f0 = $&fpeak

* Shared supply tone, 20 mV
if const.out_signal > 0
  alter iin acmag = 0
  alter vsupply acmag = 0.02
  ac dec 400 10meg 1g
  let mag = abs(i(vout))
  let level = 0
  meas ac level find mag at=$f0
  let const.out_shared = level
end

* Tone on the IP's own supply only, 20 mV
if const.out_signal > 0
  alter vsupply acmag = 0
  alter vip acmag = 0.02
  ac dec 400 10meg 1g
  let mag = abs(i(vout))
  let level = 0
  meas ac level find mag at=$f0
  let const.out_ip = level
end

* Figures
setplot const
if out_shared > 0
  let psrr_db = 20*log10(out_signal/out_shared)
  echo "psrr_db = $&psrr_db"
end
if out_ip > 0
  let psrr_ip_db = 20*log10(out_signal/out_ip)
  echo "psrr_ip_db = $&psrr_ip_db"
end
.endc
.end
