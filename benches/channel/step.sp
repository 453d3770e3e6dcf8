channel step: settling after a band change from code 0 to code 5
* ------------------------------------------------------------------------------
* step.sp  channel settling after a band change
* ------------------------------------------------------------------------------
.include $ROOT/cells/biquad.spice
.include $ROOT/cells/channel.spice
.include $ROOT/benches/channel/fixture.spice

.param code=0

* Supplies and fixture, code pins to 5 at 20 ns, no input
vsupply vdd    0      {vdd}
vip     vdd    vdd_ip 0
xfix    in     out    load vdd vdd_ip 0 channel_fixture next=5 at=20n
vout    out    load   0
iin     0      in     dc 0

* Saved vectors
.save i(vout)

.control
set num_threads=1

* 0.05 ns steps and a tail from 250 ns, as in the section's band change. Its
* settling read six times long at 0.1 ns steps, and the output still creeps
* near the 0.2 uA band after 100 ns, so a tail taken from 170 ns read 5 ns
* short at ss_hot.
tran 0.05n 300n 0 0.05n

* Settling about the value the output settles to, 1% of a 20 uA step
let tail = 0
let last = 0
meas tran tail avg i(vout) from=250n to=300n
let error = abs(i(vout) - tail)
meas tran last when error=0.2u fall=last
if last > 0
  let settle = (last - 20.1n)*1e9
  echo "code_settle_ns = $&settle"
end

* Largest excursion sent into the next section
let peak = 0
meas tran peak max error from=20.1n to=300n
if peak > 0
  let code_peak_ua = peak*1e6
  echo "code_peak_ua = $&code_peak_ua"
end
.endc
.end
