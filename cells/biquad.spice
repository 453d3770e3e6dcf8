* ------------------------------------------------------------------------------
* biquad.spice  top level of the bandpass biquad
* ------------------------------------------------------------------------------
* The reference current enters the nbias diode of the bias block, so iref is
* the nbias line of the core and the output mirror.

.subckt biquad in out iref code2 code1 code0 vdd vss
xbias    iref ncasc pcasc vdd vss bias
xdecoder code2 code1 code0 sel1 sel2 sel3 sel4 sel5 sel6 vdd vss decoder
xcore    in b sel1 sel2 sel3 sel4 sel5 sel6 iref ncasc vdd vss core
xout     in out iref pcasc vdd vss outmirror

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* Estimated loads of the wires between the drawn blocks, to substrate, kept
* until the macro is drawn and extracted as a whole
cwire_a     in    vss  10f
cwire_out   out   vss  20f
cwire_nbias iref  vss  40f
cwire_ncasc ncasc vss  15f
cwire_pcasc pcasc vss  15f
cwire_sel1  sel1  vss  5f
cwire_sel2  sel2  vss  5f
cwire_sel3  sel3  vss  5f
cwire_sel4  sel4  vss  5f
cwire_sel5  sel5  vss  5f
cwire_sel6  sel6  vss  5f
.ends biquad
