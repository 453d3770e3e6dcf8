psrr: supply tone against input tone at f0, code 0
* ------------------------------------------------------------------------------
* psrr.sp  supply tone against input tone at f0, code 0
* ------------------------------------------------------------------------------
.include $ROOT/cells/biquad.spice
.include $ROOT/benches/fixture.spice

.param code=0
.param out_extra=0

* Supplies
* The shared tone sits on the one vdd that every section shares. The IP's own
* tone sits on vip alone, with the strip's neighbours quiet.
vsupply vdd    0      dc {vdd} ac 0
vip     vdd    vdd_ip dc 0     ac 0

* Strip, a preceding identical section drives in
xfix    in     out    load vdd vdd_ip 0 fixture
vout    out    load   0
iin     0      in     dc 0 ac 0

* One section alone, driven by a current source with its capacitance
xalone  in_alone out_alone load_alone vdd 0 fixture_alone
vout_alone out_alone load_alone 0
iin_alone  0      in_alone dc 0 ac 0
cs_vss     in_alone 0      1e-18
cs_vdd     in_alone vdd    1e-18

* Load on the section's output beyond the estimated wire, 0 unless a run sets
* out_extra, for the balance's tolerance
cout_extra out_alone 0     {out_extra + 1e-18}

* Saved vectors
.save i(vout) i(vout_alone)

.control
set num_threads=1
setplot const
let out_signal = 0
let out_shared = 0
let out_ip = 0
let alone_signal = vector(3)*0
let alone_supply = vector(3)*0

* Strip, input tone, 20 uA
alter iin acmag = 20u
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
alter iin acmag = 0

* Strip, shared supply tone, 20 mV
if const.out_signal > 0
  alter vsupply acmag = 0.02
  ac lin 1 $f0 $f0
  let const.out_shared = abs(i(vout))
  alter vsupply acmag = 0
end

* Strip, tone on the IP's own supply only, 20 mV
if const.out_signal > 0
  alter vip acmag = 0.02
  ac lin 1 $f0 $f0
  let const.out_ip = abs(i(vout))
  alter vip acmag = 0
end

* Alone: ideal source, 50 fF to vss, 50 fF to vdd
foreach source 0 1 2
  alter cs_vss = 1e-18
  alter cs_vdd = 1e-18
  if $source = 1
    alter cs_vss = 50f
  end
  if $source = 2
    alter cs_vdd = 50f
  end

  alter iin_alone acmag = 20u
  ac dec 400 10meg 1g
  let mag = abs(i(vout_alone))
  let slope = deriv(mag)
  let fpeak = 0
  let level = 0
  meas ac fpeak when slope=0 fall=1
  alter iin_alone acmag = 0
  if fpeak > 0
    meas ac level find mag at=fpeak
    let const.alone_signal[$source] = level
    set f0 = $&fpeak
    alter vsupply acmag = 0.02
    ac lin 1 $f0 $f0
    let const.alone_supply[$source] = abs(i(vout_alone))
    alter vsupply acmag = 0
  end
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
if alone_supply[0] > 0
  let psrr_ideal_db = 20*log10(alone_signal[0]/alone_supply[0])
  echo "psrr_ideal_db = $&psrr_ideal_db"
end
if alone_supply[1] > 0
  let psrr_vss_db = 20*log10(alone_signal[1]/alone_supply[1])
  echo "psrr_alone_db = $&psrr_vss_db"
  echo "psrr_alone_vss_db = $&psrr_vss_db"
end
if alone_supply[2] > 0
  let psrr_vdd_db = 20*log10(alone_signal[2]/alone_supply[2])
  echo "psrr_alone_db = $&psrr_vdd_db"
  echo "psrr_alone_vdd_db = $&psrr_vdd_db"
end
.endc
.end
