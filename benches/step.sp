step: ring-down after a 20 uA input step, codes 0 and 5
* ------------------------------------------------------------------------------
* step.sp  ring-down after a 20 uA input step
* ------------------------------------------------------------------------------
.include $ROOT/cells/biquad.spice
.include $ROOT/benches/fixture.spice

.param code=0 next=-1 amplitude=20u

* Supplies and fixture
vsupply vdd    0      {vdd}
vip     vdd    vdd_ip 0
xfix    in     out    load vdd vdd_ip 0 fixture next={next} at=20n
vout    out    load   0
iin     0      in     pwl(0 0 10n 0 10.2n {amplitude})

* Saved vectors
.save i(vout)

.control
set num_threads=1

* Runs: input step at code 0, input step at code 5, and (run 8) a band change
* from code 0 to code 5 at 20 ns with no input. The control language compares
* numbers only, so the band change has a number of its own.
* Time steps and windows: an input step rings down in about 25 ns, so 250 ns
* with the tail over its last 50 ns leaves room to measure up to about 190 ns
* against the 150 ns limit, and 0.1 ns steps give the settling time of the
* 0.05 ns steps to 0.01 ns (tt). At 0.1 ns steps the band change read 337 ns
* in place of 57 ns (tt), so it keeps 0.05 ns; it settles by about 80 ns, and
* its tail is taken from 250 ns.
foreach run 0 5 8
  if $run = 8
    alterparam code = 0
    alterparam next = 5
    alterparam amplitude = 0
    set figure = code_settle_ns
    set start = 20.1n
    set tmax = 0.05n
    set tail_from = 250n
    set tstop = 300n
  else
    alterparam code = $run
    set figure = settle_ns
    set start = 10.1n
    set tmax = 0.1n
    set tail_from = 200n
    set tstop = 250n
  end
  reset
  tran $tmax $tstop 0 $tmax

  * Settling is taken about the value the output settles to, which holds a
  * DC tail of about 1% of the step, so a band about zero would never close.
  let tail = 0
  let last = 0
  meas tran tail avg i(vout) from=$tail_from to=$tstop
  let error = abs(i(vout) - tail)
  meas tran last when error=0.2u fall=last
  if last > 0
    let settle = (last - $start)*1e9
    echo "$figure = $&settle"
  end

  * Largest excursion that the band change sends into the next section
  if $run = 8
    let peak = 0
    meas tran peak max error from=$start to=$tstop
    if peak > 0
      let code_peak_ua = peak*1e6
      echo "code_peak_ua = $&code_peak_ua"
    end
  end
end
.endc
.end
