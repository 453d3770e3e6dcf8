startup: supply and reference ramp, then idle power
* ------------------------------------------------------------------------------
* startup.sp  supply and reference ramp, then idle power
* ------------------------------------------------------------------------------
.include $ROOT/cells/biquad.spice
.include $ROOT/benches/fixture.spice

.param code=0

* Supplies and fixture
vsupply vdd    0      dc {vdd} pwl(0 0 1u {vdd})
vip     vdd    vdd_ip 0
xfix    in     out    load vdd vdd_ip 0 fixture ramp=1
vout    out    load   0

* Saved vectors
.save v(vdd) i(vip)

.control
set num_threads=1
tran 2n 6u 0 2n

* Idle current, then the last time outside a 1% band after the ramp
let final = 0
let last = 0
meas tran final avg i(vip) from=5u to=6u
meas tran supply avg v(vdd) from=5u to=6u
let power_mw = final*supply*1e3
echo "power_mw = $&power_mw"
let error = abs(i(vip) - final)
let band = 0.01*final
meas tran last when error=band fall=last from=1u
meas tran worst max error from=1u to=6u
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
