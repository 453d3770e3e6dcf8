* The cells of bench thd
* core, extracted by Magic
.subckt core a b sel1 sel2 sel3 sel4 sel5 sel6 nbias ncasc vdd vss
X0 a nbias vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
.ends
* bias
.subckt bias nbias ncasc pcasc vdd vss
xnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
* outmirror
.subckt outmirror a out nbias pcasc vdd vss
.ends
