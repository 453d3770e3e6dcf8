psrr_sources: supply rejection at f0 against what drives in, code 0
* ------------------------------------------------------------------------------
* psrr_sources.sp  supply rejection against the source at in
* ------------------------------------------------------------------------------
.include $ROOT/cells/biquad.spice
.include $ROOT/benches/fixture.spice

.param code=0

* Supplies
* The tone sits on vdd. The quiet supply feeds the preceding section of the
* strip alone, so only the section and its load see the tone.
vsupply vdd       0      dc {vdd} ac 0
vquiet  vdd_quiet 0      dc {vdd} ac 0

* One section alone, driven by a current source with its capacitance
xalone     in_alone out_alone load_alone vdd 0 fixture_alone
vout_alone out_alone load_alone 0
iin_alone  0        in_alone   dc 0 ac 0
cs_vss     in_alone 0          1e-18
cs_vdd     in_alone vdd        1e-18

* Strip, the preceding identical section on the quiet supply
* The section and its load come from fixture_alone. The preceding section has
* its own reference and code pins, and its input floats as in fixture.
xquiet      in_quiet out_quiet load_quiet vdd 0 fixture_alone
vout_quiet  out_quiet load_quiet 0
iin_quiet   0         in_quiet   dc 0 ac 0
iref_source vdd_quiet iref_source dc {iref}
xsource     source_in in_quiet iref_source source2 source1 source0 vdd_quiet 0 biquad
vsource2    source_pin2 0 {vdd*code_bit(code, 2)}
vsource1    source_pin1 0 {vdd*code_bit(code, 1)}
vsource0    source_pin0 0 {vdd*code_bit(code, 0)}
rsource2    source_pin2 source2 1k
rsource1    source_pin1 source1 1k
rsource0    source_pin0 source0 1k

* Saved vectors
.save i(vout_alone) i(vout_quiet)

.control
set num_threads=1

* Current source, capacitance to vss then to vdd
foreach rail vss vdd
  foreach size 000 025 050 100 150 200
    * A zero capacitance stays in the deck as 1 aF
    let farads = $size*1e-15
    if $size = 0
      let farads = 1e-18
    end
    alter cs_vss = 1e-18
    alter cs_vdd = 1e-18
    alter cs_$rail = $&farads

    * f0 from a 20 uA input tone
    alter iin_alone acmag = 20u
    ac dec 400 10meg 1g
    let mag = abs(i(vout_alone))
    let slope = deriv(mag)
    let fpeak = 0
    let level = 0
    meas ac fpeak when slope=0 fall=1
    alter iin_alone acmag = 0

    * 20 mV supply tone at f0
    if fpeak > 0
      meas ac level find mag at=fpeak
      set f0 = $&fpeak
      set signal = $&level
      alter vsupply acmag = 0.02
      ac lin 1 $f0 $f0
      alter vsupply acmag = 0
      let psrr = 20*log10($signal/abs(i(vout_alone)))
      let f0_mhz = $f0/1e6
      echo "f0_{$rail}_{$size}f_mhz = $&f0_mhz"
      echo "psrr_{$rail}_{$size}f_db = $&psrr"
    end
  end
end

* Strip, preceding section quiet
alter iin_quiet acmag = 20u
ac dec 400 10meg 1g
let mag = abs(i(vout_quiet))
let slope = deriv(mag)
let fpeak = 0
let level = 0
meas ac fpeak when slope=0 fall=1
alter iin_quiet acmag = 0
if fpeak > 0
  meas ac level find mag at=fpeak
  set f0 = $&fpeak
  set signal = $&level
  alter vsupply acmag = 0.02
  ac lin 1 $f0 $f0
  alter vsupply acmag = 0
  let psrr = 20*log10($signal/abs(i(vout_quiet)))
  let f0_mhz = $f0/1e6
  echo "f0_quiet_section_mhz = $&f0_mhz"
  echo "psrr_quiet_section_db = $&psrr"
end
.endc
.end
