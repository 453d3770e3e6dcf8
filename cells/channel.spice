* ------------------------------------------------------------------------------
* channel.spice  fourth-order channel of two biquad sections
* ------------------------------------------------------------------------------
* Each section takes its own reference at its own pin. Every sink of a section
* copies its reference, so a copy made inside would be a further drawn mirror
* whose mismatch detunes one section against the other.

.subckt channel in out iref1 iref2 code2 code1 code0 vdd vss
xfirst   in  mid iref1 code2 code1 code0 vdd vss biquad
xsecond  mid out iref2 code2 code1 code0 vdd vss biquad

* Supply balance
* The second section inverts at f0, so the two sections' own supply errors
* cancel and a source capacitance from in to vss would be left alone (28 dB
* with 50 fF at tt). About 30 fF from mid to vss passes through the second
* section alone and sets the channel's error near minus half of that term.
xbalance mid vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
.ends channel
