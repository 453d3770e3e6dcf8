channel psrr: supply tone against input tone at f0, code 0
* ------------------------------------------------------------------------------
* psrr.sp  channel supply tone against input tone at f0, code 0
* ------------------------------------------------------------------------------
.include $ROOT/cells/biquad.spice
.include $ROOT/cells/channel.spice
.include $ROOT/benches/channel/fixture.spice

.param code=0

* Supply, one tone on the vdd that every section shares
vsupply vdd    0      dc {vdd} ac 0

* Channel alone, driven by a current source with its capacitance
xalone  in     out    load   vdd 0 channel_alone
vout    out    load   0
iin     0      in     dc 0 ac 0
cs_vss  in     0      1e-18
cs_vdd  in     vdd    1e-18

* Saved vectors
.save i(vout)

.control
set num_threads=1
setplot const
let signal = vector(3)*0
let supply = vector(3)*0

* Ideal source, 50 fF to vss, 50 fF to vdd
foreach source 0 1 2
  alter cs_vss = 1e-18
  alter cs_vdd = 1e-18
  if $source = 1
    alter cs_vss = 50f
  end
  if $source = 2
    alter cs_vdd = 50f
  end

  alter iin acmag = 20u
  ac dec 400 10meg 1g
  let mag = abs(i(vout))
  alter iin acmag = 0
  let slope = deriv(mag)
  let fpeak = 0
  let level = 0
  meas ac fpeak when slope=0 fall=1
  if fpeak > 0
    meas ac level find mag at=fpeak
    let const.signal[$source] = level
    set f0 = $&fpeak
    alter vsupply acmag = 0.02
    ac lin 1 $f0 $f0
    let const.supply[$source] = abs(i(vout))
    alter vsupply acmag = 0
  end
end

* Figures
setplot const
if supply[0] > 0
  let psrr_ideal_db = 20*log10(signal[0]/supply[0])
  echo "psrr_ideal_db = $&psrr_ideal_db"
end
if supply[1] > 0
  let psrr_vss_db = 20*log10(signal[1]/supply[1])
  echo "psrr_db = $&psrr_vss_db"
  echo "psrr_vss_db = $&psrr_vss_db"
end
if supply[2] > 0
  let psrr_vdd_db = 20*log10(signal[2]/supply[2])
  echo "psrr_db = $&psrr_vdd_db"
  echo "psrr_vdd_db = $&psrr_vdd_db"
end
.endc
.end
