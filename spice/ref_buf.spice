* Reference clock buffer

.subckt ref_buf in out vdd vss
* input stage
xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94   $ small gate, pin sees about 4 fF
xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* output stage
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 as=1.74 ad=0.87 ps=13.16 pd=6.58   $ about 60 ps into 31 flip-flop clock pins and wire
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 as=0.87 ad=0.435 ps=7.16 pd=3.58
cw1 mid vss 1f   $ wire estimate
.ends
