margins: saturation margin of the biased devices, codes 0, 4 and 5
* ------------------------------------------------------------------------------
* margins.sp  saturation margin of the biased devices
* ------------------------------------------------------------------------------
* Probes devices by name, so it runs on the schematic only (make margins).
.include $ROOT/cells/biquad.spice
.include $ROOT/benches/fixture.spice

.param code=0

* Supplies and fixture
vsupply vdd    0      {vdd}
vip     vdd    vdd_ip 0
xfix    in     out    load vdd vdd_ip 0 fixture
vout    out    load   0

* Saved vectors
* The margins are read from the devices after each op, which needs no saved
* vector, so the plot keeps the supply alone.
.save v(vdd)

.control
set num_threads=1

* VDS - VDSAT of every biased analog device of the IP. The kit's PMOS reports
* both as source-to-drain values. MOS capacitors, switches, ties and logic are
* left out, and so are the unselected MF units, which sit at VDS = 0.
* Code 4 selects MF2, the smallest band without the band 1 current step, where
* MP has the least headroom when hot.
foreach code 0 4 5
  alterparam code = $code
  reset
  op
  set selected = xcore.xmf1a
  if $code = 0
    set selected = xcore.xmf6a
  end
  if $code = 4
    set selected = xcore.xmf2a
  end
  foreach device xbias.xnb xbias.xps xbias.xnd xcore.xsa xcore.xsb xcore.xsbc xout.xcs $selected
    let margin = @m.xfix.xdut.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xfix.xdut.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
    echo "margin_v = $&margin"
    echo "  code $code $device"
  end
  foreach device xbias.xpd xbias.xns xcore.xmp xout.xcp xout.xcc
    let margin = @m.xfix.xdut.{$device}.msky130_fd_pr__pfet_01v8[vds] - @m.xfix.xdut.{$device}.msky130_fd_pr__pfet_01v8[vdsat]
    echo "margin_v = $&margin"
    echo "  code $code $device"
  end
  let margin = @m.xfix.xdut.xcore.xmp.msky130_fd_pr__pfet_01v8[vds] - @m.xfix.xdut.xcore.xmp.msky130_fd_pr__pfet_01v8[vdsat]
  echo "margin_mp_v = $&margin"

  * Sink gate filter resistors, in triode at no DC current
  if $code = 0
    foreach device xcore.xra xcore.xrb xout.xrc
      let resistance = 1e-3/@m.xfix.xdut.{$device}.msky130_fd_pr__nfet_01v8[gds]
      echo "filter_kohm = $&resistance"
      echo "  $device"
    end

    * Conductance of the output trim's nfet, also at no DC current
    let conductance = 1e6*@m.xfix.xdut.xout.xtrr.msky130_fd_pr__nfet_01v8[gds]
    echo "trim_us = $&conductance"
  end
end
.endc
.end
