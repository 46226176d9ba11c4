* sro_ring, extracted by Magic
.subckt cell a b y vdd vss
X0 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.2 ps=1.5 w=1 l=0.15
X1 vss a y vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.5 as=0.14 ps=1.28 w=1 l=0.15
X2 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X3 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.15
X4 y b vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.15
X5 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=60.2 ps=559.4 w=1 l=0.15
X6 b a b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=2 w=1 l=0.15
X7 b a b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X8 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=0.5 l=0.15
Cw0 a y 1.5e-16
.ends
