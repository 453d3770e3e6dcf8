macro: supply current of the section as one macro, codes 0 to 7
* ------------------------------------------------------------------------------
* macro.sp  supply current of the section as one macro, codes 0 to 7
* ------------------------------------------------------------------------------
* The macro between its source stage and its load, as in the section's
* benches. The current of its own supply branch (through vip, with the 20 uA
* reference that it takes) shows that vdd, vss, iref and the code pins reach
* the blocks inside.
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
.save i(vip)

.control
set num_threads=1

foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  op
  let supply = i(vip)*1e3
  echo "supply_ma = $&supply"
end
.endc
.end
