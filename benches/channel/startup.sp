channel startup: supply and reference ramp, then idle power
* ------------------------------------------------------------------------------
* startup.sp  channel supply and reference ramp, then idle power
* ------------------------------------------------------------------------------
.include $ROOT/cells/biquad.spice
.include $ROOT/cells/channel.spice
.include $ROOT/benches/channel/fixture.spice

.param code=0

* Supplies and fixture
vsupply vdd    0      dc {vdd} pwl(0 0 1u {vdd})
vip     vdd    vdd_ip 0
xfix    in     out    load vdd vdd_ip 0 channel_fixture ramp=1
vout    out    load   0

* Saved vectors
.save i(vip) v(vdd)

.control
set num_threads=1
* The channel settles within about 0.8 us of the ramp's end, so the idle
* current is taken over the last microsecond of 4.5 us
tran 2n 4.5u 0 2n

* Idle current, then the last time outside a 1% band after the ramp
let final = 0
let last = 0
meas tran final avg i(vip) from=3.5u to=4.5u
meas tran supply avg v(vdd) from=3.5u to=4.5u
let power_mw = final*supply*1e3
echo "power_mw = $&power_mw"
let error = abs(i(vip) - final)
let band = 0.01*final
meas tran last when error=band fall=last from=1u
meas tran worst max error from=1u to=4.5u
if last > 0
  let startup_us = (last - 1u)*1e6
  echo "startup_us = $&startup_us"
else
  if worst < band
    echo "startup_us = 0"
  end
end
.endc
.end
