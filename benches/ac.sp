ac: band, gain and Q at the eight codes
* ------------------------------------------------------------------------------
* ac.sp  band, gain and Q at the eight codes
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

* Per-code results stay zero where a measure failed
setplot const
let f0_hz = vector(8)*0
let gain_db = vector(8)*0
let q = vector(8)*0

foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset

  * Peak and half-power points
  ac dec 400 10meg 1g
  let mag = abs(i(vout))
  wrdata response_code$code mag
  let slope = deriv(mag)
  let fpeak = 0
  let flow = 0
  let fhigh = 0
  meas ac peak max mag
  meas ac fpeak when slope=0 fall=1
  let half = peak/sqrt(2)
  meas ac flow when mag=half rise=1
  meas ac fhigh when mag=half fall=1
  if fpeak > 0
    let const.f0_hz[$code] = fpeak
    let const.gain_db[$code] = 20*log10(peak)
    if flow > 0
      if fhigh > flow
        let const.q[$code] = fpeak/(fhigh - flow)
      end
    end
  end
end

* Figures
setplot const
echo "code  f0/MHz  gain/dB  Q"
foreach code 0 1 2 3 4 5 6 7
  let f0_mhz = f0_hz[$code]/1e6
  let gain = gain_db[$code]
  let quality = q[$code]
  echo "code $code  $&f0_mhz  $&gain  $&quality"
end
if f0_hz[0] > 0
  let f0_top_mhz = f0_hz[0]/1e6
  echo "f0_top_mhz = $&f0_top_mhz"
end
if f0_hz[0] > 0
  if f0_hz[5] > 0
    let f0_ratio = f0_hz[0]/f0_hz[5]
    echo "f0_ratio = $&f0_ratio"
  end
end

* Every step of f0 is printed, so the row holds the smallest
foreach code 1 2 3 4 5
  let previous = $code - 1
  if f0_hz[previous] > 0
    if f0_hz[$code] > 0
      let step = 100*(f0_hz[previous] - f0_hz[$code])/f0_hz[previous]
      echo "f0_step_min_pct = $&step"
    end
  end
end

foreach code 0 5
  if f0_hz[$code] > 0
    let error = abs(gain_db[$code])
    echo "gain_error_db = $&error"
  end
end

foreach code 0 1 2 3 4 5
  if q[$code] > 0
    let value = q[$code]
    echo "q_min = $&value"
    echo "q_max = $&value"
  end
end

* Codes in their own band
let right = 0
foreach code 0 1 2 3 4 5 6 7
  let ok = 0
  if f0_hz[$code] > 0
    if abs(gain_db[$code]) <= 2
      let ok = 1
    end
  end
  if $code > 0
    if $code < 6
      let previous = $code - 1
      if f0_hz[$code] > 0.99*f0_hz[previous]
        let ok = 0
      end
    end
  end
  if $code > 5
    if f0_hz[5] > 0
      if abs(f0_hz[$code]/f0_hz[5] - 1) > 0.005
        let ok = 0
      end
    else
      let ok = 0
    end
  end
  let right = right + ok
end
echo "bands_right = $&right"
.endc
.end
