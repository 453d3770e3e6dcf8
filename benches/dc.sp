dc: output DC current into the next section, codes 0 and 5
* ------------------------------------------------------------------------------
* dc.sp  output DC current into the next section, codes 0 and 5
* ------------------------------------------------------------------------------
.include $ROOT/cells/biquad.spice
.include $ROOT/benches/fixture.spice

.param code=0

* Supplies and fixture
vsupply vdd    0      {vdd}
vip     vdd    vdd_ip 0
xfix    in     out    load vdd vdd_ip 0 fixture
vout    out    load   0
iin     0      in     0

* Saved vectors
.save i(vout)

.control
set num_threads=1

foreach code 0 5
  alterparam code = $code
  reset
  op
  let idc = i(vout)*1e6
  echo "out_dc_ua = $&idc"
end
.endc
.end
