* ------------------------------------------------------------------------------
* biquad.spice  top level of the bandpass biquad
* ------------------------------------------------------------------------------
* The reference current enters the nbias diode of the bias block, so iref is
* the nbias line of the core and the output mirror. This level carries no
* estimated wire loads: it is drawn as one macro (layout/biquad.py), whose
* extraction holds the wires between the blocks, and its LVS refuses ideal
* capacitors.

.subckt biquad in out iref code2 code1 code0 vdd vss
xbias    iref ncasc pcasc vdd vss bias
xdecoder code2 code1 code0 sel1 sel2 sel3 sel4 sel5 sel6 vdd vss decoder
xcore    in b sel1 sel2 sel3 sel4 sel5 sel6 iref ncasc vdd vss core
xout     in out iref pcasc vdd vss outmirror

.ends biquad
