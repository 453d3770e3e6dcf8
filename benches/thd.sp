thd: distortion at f0 for a 20 uA peak input, codes 0 and 5
* ------------------------------------------------------------------------------
* thd.sp  distortion at f0, codes 0 and 5
* ------------------------------------------------------------------------------
.include $ROOT/cells/biquad.spice
.include $ROOT/benches/fixture.spice

.param code=0 fsig=100meg amplitude=20u

* Supplies and fixture
vsupply vdd    0      {vdd}
vip     vdd    vdd_ip 0
xfix    in     out    load vdd vdd_ip 0 fixture
vout    out    load   0
iin     0      in     dc 0 ac 1 sin(0 {amplitude} {fsig})

* Saved vectors
.save i(vout)

.control
set num_threads=1
set fourgridsize=1024
set run = 1

foreach code 0 5
  alterparam code = $code
  alterparam fsig = 100meg
  reset

  * f0 of this code
  ac dec 400 10meg 1g
  let mag = abs(i(vout))
  let slope = deriv(mag)
  meas ac fpeak when slope=0 fall=1
  let period = 1/fpeak
  let step = period/200
  let stop = 40*period
  set f0 = $&fpeak
  set tstep = $&step
  set tstop = $&stop

  * Forty periods, the last one analysed
  alterparam fsig = $f0
  reset
  tran $tstep $tstop 0 $tstep

  * fourier names its result thd<run>1, over harmonics 2 to 9
  fourier $f0 i(vout)
  let thd = thd{$run}1
  let next = $run + 1
  set run = $&next
  if $code = 0
    echo "thd_top_pct = $&thd"
  else
    echo "thd_bottom_pct = $&thd"
  end
end
.endc
.end
