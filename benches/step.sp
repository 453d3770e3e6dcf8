step: ring-down after a 20 uA input step, codes 0 and 5
* ------------------------------------------------------------------------------
* step.sp  ring-down after a 20 uA input step
* ------------------------------------------------------------------------------
.include $ROOT/cells/biquad.spice
.include $ROOT/benches/fixture.spice

.param code=0

* Supplies and fixture
vsupply vdd    0      {vdd}
vip     vdd    vdd_ip 0
xfix    in     out    load vdd vdd_ip 0 fixture
vout    out    load   0
iin     0      in     pwl(0 0 10n 0 10.2n 20u)

.control
set num_threads=1

foreach code 0 5
  alterparam code = $code
  reset
  tran 0.05n 400n 0 0.05n

  * Settling is taken about the value the output settles to, which holds a
  * DC tail of about 1% of the step, so a band about zero would never close.
  let tail = 0
  let last = 0
  meas tran tail avg i(vout) from=350n to=400n
  let error = abs(i(vout) - tail)
  meas tran last when error=0.2u fall=last
  if last > 0
    let settle_ns = (last - 10.1n)*1e9
    echo "settle_ns = $&settle_ns"
  end
end
.endc
.end
