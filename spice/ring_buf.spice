* Ring clock buffer

.subckt ring_buf in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ small, loads the ring tap with about 2 fF
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1 $ 14 clock pins and wire, about 35 fF
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 as=0.464 ad=0.464 ps=3.78 pd=3.78 nf=1 $ 14 clock pins and wire

* wire estimate
cwmid mid vss 0.5f
.ends ring_buf
