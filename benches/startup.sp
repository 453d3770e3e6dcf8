startup: supply and reference ramp, then idle power
* ------------------------------------------------------------------------------
* startup.sp  supply and reference ramp, then idle power
* ------------------------------------------------------------------------------
.include $ROOT/cells/biquad.spice
.include $ROOT/benches/fixture.spice

.param code=0

* Supplies and fixture
* The DC values serve the operating-point printout after the transient.
vsupply vdd    0      dc {vdd} pwl(0 0 1u {vdd})
vip     vdd    vdd_ip 0
xfix    in     out    load vdd vdd_ip 0 fixture ramp=1
vout    out    load   0

.control
set num_threads=1
tran 2n 6u 0 2n

* Idle current, then the last time outside a 1% band after the ramp
let final = 0
let last = 0
meas tran final avg i(vip) from=5u to=6u
meas tran supply avg v(vdd) from=5u to=6u
let power_mw = final*supply*1e3
echo "power_mw = $&power_mw"
let error = abs(i(vip) - final)
let band = 0.01*final
meas tran last when error=band fall=last from=1u
meas tran worst max error from=1u to=6u
if last > 0
  let startup_us = (last - 1u)*1e6
  echo "startup_us = $&startup_us"
else
  if worst < band
    echo "startup_us = 0"
  end
end

* Saturation margin, VDS - VDSAT, of the IP's analog devices at full supply.
* The kit's PMOS reports both as source-to-drain values. An unselected MF unit
* sits at VDS = 0 and shows a negative margin.
foreach code 0 5
  alterparam code = $code
  reset
  op
  echo "operating point, code $code"
  foreach device xbias.xnb xbias.xps xbias.xnd xcore.xsa xcore.xsb xcore.xsbc xcore.xmf1a xcore.xmf6a xcore.xmf6f xout.xcs
    let margin = @m.xfix.xdut.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xfix.xdut.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
    echo "  margin $device $&margin V"
  end
  foreach device xbias.xpd xbias.xns xcore.xmp xout.xcp xout.xcc
    let margin = @m.xfix.xdut.{$device}.msky130_fd_pr__pfet_01v8[vds] - @m.xfix.xdut.{$device}.msky130_fd_pr__pfet_01v8[vdsat]
    echo "  margin $device $&margin V"
  end
end
.endc
.end
