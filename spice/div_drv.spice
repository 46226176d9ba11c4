* Divider output driver

.subckt div_drv in out vdd vss
* predriver
xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 as=1.16 ad=0.58 ps=9.16 pd=4.58   $ one logic cell drives this
xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* output stage
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=8 as=3.625 ad=2.9 ps=27.9 pd=22.32   $ 0.5 pF pin load, edges near 1 ns at 70 MHz
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 as=2.175 ad=1.45 ps=16.74 pd=11.16
cw1 mid vss 2f   $ wire estimate
.ends
