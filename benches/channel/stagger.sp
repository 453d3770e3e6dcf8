channel stagger: second section one code lower, for the record
* ------------------------------------------------------------------------------
* stagger.sp  channel response with the second section one code lower
* ------------------------------------------------------------------------------
.include $ROOT/cells/biquad.spice
.include $ROOT/benches/channel/fixture.spice

.param code=1

* Staggered channel
* The channel's cell takes one bus, so the deck joins the two sections itself,
* as cells/channel.spice does, with the second section's pins one code lower.
.subckt stagger in out load vdd vdd_ip vss
iref_first  vdd_ip iref_first  dc {iref}
iref_second vdd_ip iref_second dc {iref}
xfirst      in  mid iref_first  first2 first1 first0 vdd_ip vss biquad
xsecond     mid out iref_second second2 second1 second0 vdd_ip vss biquad
xbalance    mid vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

iref_source vdd    iref_source dc {iref}
xsource     source_in in iref_source first2 first1 first0 vdd vss biquad
iref_load   vdd    iref_load   dc {iref}
xload       load load_out iref_load second2 second1 second0 vdd vss biquad
vterm       vdd    load_out    1.1

vfirst2  pin2 vss {vdd*code_bit(code, 2)}
vfirst1  pin1 vss {vdd*code_bit(code, 1)}
vfirst0  pin0 vss {vdd*code_bit(code, 0)}
rfirst2  pin2 first2 1k
rfirst1  pin1 first1 1k
rfirst0  pin0 first0 1k
vsecond2 low2 vss {vdd*code_bit(code - 1, 2)}
vsecond1 low1 vss {vdd*code_bit(code - 1, 1)}
vsecond0 low0 vss {vdd*code_bit(code - 1, 0)}
rsecond2 low2 second2 1k
rsecond1 low1 second1 1k
rsecond0 low0 second0 1k
.ends stagger

* Supplies and channel
vsupply vdd    0      {vdd}
vip     vdd    vdd_ip 0
xfix    in     out    load vdd vdd_ip 0 stagger
vout    out    load   0
iin     0      in     dc 0 ac 1

* Saved vectors
.save i(vout)

.control
set num_threads=1
echo "code  f0/MHz  gain/dB  bandwidth/MHz  (second section one code lower)"
foreach code 1 2 3 4 5
  alterparam code = $code
  reset
  ac dec 400 10meg 1g
  let mag = abs(i(vout))
  wrdata stagger_code$code mag
  let slope = deriv(mag)
  meas ac peak max mag
  meas ac fpeak when slope=0 fall=1
  let half = peak/sqrt(2)
  meas ac flow when mag=half rise=1
  meas ac fhigh when mag=half fall=1
  let f0_mhz = fpeak/1e6
  let gain = 20*log10(peak)
  let bandwidth = (fhigh - flow)/1e6
  echo "stagger $code  $&f0_mhz  $&gain  $&bandwidth"
end
.endc
.end
