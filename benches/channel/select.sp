channel select: band of codes 1 and 4
* ------------------------------------------------------------------------------
* select.sp  channel band of codes 1 and 4
* ------------------------------------------------------------------------------
.include $ROOT/cells/biquad.spice
.include $ROOT/cells/channel.spice
.include $ROOT/benches/channel/fixture.spice

.param code=1

* Supplies and fixture
vsupply vdd    0      {vdd}
vip     vdd    vdd_ip 0
xfix    in     out    load vdd vdd_ip 0 channel_fixture
vout    out    load   0
iin     0      in     dc 0 ac 1

* Saved vectors
.save i(vout)

.control
set num_threads=1

* Codes 1 and 4 are the pair that swaps when the two sections decode the bus
* in different bit orders, and their bands lie about 1.23 apart. The sweep
* covers every band at every corner.
setplot const
let f0_hz = vector(8)*0
foreach code 1 4
  alterparam code = $code
  reset
  ac dec 200 50meg 250meg
  let mag = abs(i(vout))
  let slope = deriv(mag)
  let fpeak = 0
  meas ac fpeak when slope=0 fall=1
  let const.f0_hz[$code] = fpeak
end

setplot const
if f0_hz[1] > 0
  if f0_hz[4] > 0
    let code1_mhz = f0_hz[1]/1e6
    let code4_mhz = f0_hz[4]/1e6
    let f0_ratio_14 = f0_hz[1]/f0_hz[4]
    echo "f0_code1_mhz = $&code1_mhz"
    echo "f0_code4_mhz = $&code4_mhz"
    echo "f0_ratio_14 = $&f0_ratio_14"
  end
end
.endc
.end
