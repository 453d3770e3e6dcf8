core block run
* ------------------------------------------------------------------------------
* core.sp  open-loop extraction of the core at codes 0 and 5
* ------------------------------------------------------------------------------

* The operating point is found with the holding resistors open (closed loop),
* then a and b are held at that point through 1 mOhm. The two-port is read at
* 150 MHz, and the vss admittances at the f0 computed from it.

* c_trans is the two-port's transcapacitance c12 - c21, MP's together with the
* selected MF's. It is read from the two-port rather than from MP's own
* capacitances, because an extracted core has its devices renumbered.

.param sel1v=0 sel2v=0 sel3v=0 sel4v=0 sel5v=0 sel6v=0
.param va_hold=0.68 vb_hold=1.4 r_hold=1e12
.param ac_a=0 ac_b=0 ac_vss=0

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd     vdd    0      {vdd}
vvss    vss    0      dc 0 ac {ac_vss}
iref    vdd    nbias  20u

* ------------------------------------------------------------------------------
* Block under test
* ------------------------------------------------------------------------------
xbias   nbias ncasc pcasc vdd vss                                     bias
xcore   a b sel1 sel2 sel3 sel4 sel5 sel6 nbias ncasc vdd vss         core
xout    a out nbias pcasc vdd vss                                     outmirror

* ------------------------------------------------------------------------------
* Band selects
* ------------------------------------------------------------------------------
vsel1   seld1  0      {vdd*sel1v}
vsel2   seld2  0      {vdd*sel2v}
vsel3   seld3  0      {vdd*sel3v}
vsel4   seld4  0      {vdd*sel4v}
vsel5   seld5  0      {vdd*sel5v}
vsel6   seld6  0      {vdd*sel6v}
rsel1   seld1  sel1   1k
rsel2   seld2  sel2   1k
rsel3   seld3  sel3   1k
rsel4   seld4  sel4   1k
rsel5   seld5  sel5   1k
rsel6   seld6  sel6   1k

* ------------------------------------------------------------------------------
* Holding sources
* ------------------------------------------------------------------------------
va      holda  0      dc {va_hold} ac {ac_a}
vb      holdb  0      dc {vb_hold} ac {ac_b}
vout    out    0      dc {va_hold}
rha     holda  a      {r_hold}
rhb     holdb  b      {r_hold}

* Saved vectors
.save v(a) v(b) i(va) i(vb) i(vout)

.control
set num_threads=1

foreach code 0 5

  * select the band
  alterparam sel1v=0
  alterparam sel6v=0
  if $code = 0
    alterparam sel6v=1
  else
    alterparam sel1v=1
  end
  set good = 1

  * closed-loop operating point
  alterparam r_hold=1e12
  alterparam ac_a=0
  alterparam ac_b=0
  alterparam ac_vss=0
  reset
  destroy all
  op
  let ok = 0
  let ok = length(v(a)) * length(v(b))
  if ok = 0
    set good = 0
  else
    let tmp = v(a)
    set va_op = "$&tmp"
    let tmp = v(b)
    set vb_op = "$&tmp"
  end

  * two-port with a and b held, a driven
  if $good = 1
    alterparam va_hold=$va_op
    alterparam vb_hold=$vb_op
    alterparam r_hold=1e-3
    alterparam ac_a=1
    reset
    destroy all
    ac lin 1 150e6 150e6
    let ok = 0
    let ok = length(i(va)) * length(i(vb))
    if ok = 0
      set good = 0
    else
      let tmp = -real(i(va))
      set g11 = "$&tmp"
      let tmp = -imag(i(va))
      set b11 = "$&tmp"
      let tmp = -real(i(vb))
      set g21 = "$&tmp"
      let tmp = -imag(i(vb))
      set b21 = "$&tmp"
    end
  end

  * two-port, b driven
  if $good = 1
    alterparam ac_a=0
    alterparam ac_b=1
    reset
    destroy all
    ac lin 1 150e6 150e6
    let ok = 0
    let ok = length(i(va)) * length(i(vb))
    if ok = 0
      set good = 0
    else
      let tmp = -real(i(va))
      set g12 = "$&tmp"
      let tmp = -imag(i(va))
      set b12 = "$&tmp"
      let tmp = -real(i(vb))
      set g22 = "$&tmp"
      let tmp = -imag(i(vb))
      set b22 = "$&tmp"
    end
  end

  * element values and f0
  if $good = 1
    let w = 2*pi*150e6
    let c11 = $b11/w
    let c12 = $b12/w
    let c21 = $b21/w
    let c22 = $b22/w
    let c_ab = -c12
    let c_a = c11 - c_ab
    let c_b = c22 - c_ab
    let gm_f = -$g12
    let gm_p = $g21
    let num = $g11*$g22 - $g12*$g21
    let den = c11*c22 - c12*c21
    let f0 = 0
    if num > 0
      if den > 0
        let f0 = sqrt(num/den)/(2*pi)
      end
    end
    if f0 = 0
      set good = 0
    else
      set f0_hz = "$&f0"
      let tmp = c_ab*1e15
      set c_ab_ff = "$&tmp"
      let tmp = c_a*1e15
      set c_a_ff = "$&tmp"
      let tmp = c_b*1e15
      set c_b_ff = "$&tmp"
      let tmp = gm_p*1e3
      set gm_p_ms = "$&tmp"
      let tmp = gm_f*1e3
      set gm_f_ms = "$&tmp"
      let tmp = (c12 - c21)*1e15
      set c_trans_ff = "$&tmp"
    end
  end

  * admittance to vss at f0
  if $good = 1
    alterparam ac_b=0
    alterparam ac_vss=1
    reset
    destroy all
    ac lin 1 $f0_hz $f0_hz
    let ok = 0
    let ok = length(i(va)) * length(i(vb)) * length(i(vout))
    if ok = 0
      set good = 0
    else
      let w = 2*pi*$f0_hz
      let tmp = imag(i(va))/w*1e15
      set y_a = "$&tmp"
      let tmp = real(i(va))*1e6
      set g_a = "$&tmp"
      let tmp = imag(i(vb))/w*1e15
      set y_b = "$&tmp"
      let tmp = real(i(vb))*1e6
      set g_b = "$&tmp"
      let tmp = imag(i(vout))/w*1e15
      set y_out = "$&tmp"
      let tmp = real(i(vout))*1e6
      set g_out = "$&tmp"
    end
  end

  * report
  if $good = 1
    let tmp = $f0_hz/1e6
    echo "f0_code{$code}_mhz = $&tmp"
    echo "v_a_code{$code}_v = $va_op"
    echo "v_b_code{$code}_v = $vb_op"
    echo "c_ab_code{$code}_ff = $c_ab_ff"
    echo "c_b_code{$code}_ff = $c_b_ff"
    echo "c_a_code{$code}_ff = $c_a_ff"
    echo "gm_p_code{$code}_ms = $gm_p_ms"
    echo "gm_f_code{$code}_ms = $gm_f_ms"
    echo "c_trans_code{$code}_ff = $c_trans_ff"
    echo "y_vss_a_code{$code}_ff = $y_a"
    echo "g_vss_a_code{$code}_us = $g_a"
    echo "y_vss_b_code{$code}_ff = $y_b"
    echo "g_vss_b_code{$code}_us = $g_b"
    echo "y_vss_out_code{$code}_ff = $y_out"
    echo "g_vss_out_code{$code}_us = $g_out"
  end

end
.endc
.end
