* Ring sizes, a small ring with a distinct width on every device

.subckt sro_stage ina inb outa outb fast fastb release releaseb vdd vss
+ wmn=1.1 wmp=2.2
+ wdn=3.3 wdp = 4.4 wsn=5.5 wsp=6.6
+ wen=7.7 wep=8.8
xepa vpa releaseb vdd vdd sky130_fd_pr__pfet_01v8 w={wep} l=0.15 as={0.29*wep} $ enable
xmpa outa ina vpa vdd sky130_fd_pr__pfet_01v8 w={wmp} l=0.15
xmna outa ina vss vss sky130_fd_pr__nfet_01v8 w={wmn} l=0.15
xspa spa fastb vpa vdd sky130_fd_pr__pfet_01v8 w={wsp} l=0.15
xdpa outa ina spa vdd sky130_fd_pr__pfet_01v8 w={ wdp } l=0.15
xsna sna fast vss vss sky130_fd_pr__nfet_01v8 w={wsn} l=0.15
xdna outa ina sna vss sky130_fd_pr__nfet_01v8 w={wdn} l=0.15
xhna outa releaseb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ w=9 in a comment is not read
xcpa outa outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
xcna outa outb vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
xenb vnb release vss vss sky130_fd_pr__nfet_01v8 w={wen} l=0.15
xmpb outb inb vdd vdd sky130_fd_pr__pfet_01v8 w={wmp} l=0.15
xmnb outb inb vnb vss sky130_fd_pr__nfet_01v8 w={wmn} l=0.15
xspb spb fastb vdd vdd sky130_fd_pr__pfet_01v8 w={wsp} l=0.15
xdpb outb inb spb vdd sky130_fd_pr__pfet_01v8 w={wdp} l=0.15
xsnb snb fast vnb vss sky130_fd_pr__nfet_01v8 w={wsn} l=0.15
xdnb outb inb snb vss sky130_fd_pr__nfet_01v8 w={wdn} l=0.15
xhpb outb release vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
xcpb outb outa vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
xcnb outb outa vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
.ends sro_stage

.subckt sro_nor2 a b y vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15
xna y a vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends sro_nor2

.subckt sro_ring start_fast run fast tap tapb vdd vss
xrelease start_fast run releaseb vdd vss sro_nor2
xrelp release releaseb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
xreln release releaseb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xfcp fast_line_b fast vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15
xfcn fast_line_b fast vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
xfip fast_in_b fast vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15
xfin fast_in_b fast vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15
xftp fast_line fast_in_b vdd vdd sky130_fd_pr__pfet_01v8 w=2e1 l=0.15
xftn fast_line fast_in_b vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15
xstage0 a1 b1 tap tapb fast_line fast_line_b release releaseb vdd vss sro_stage
xstage1 tap tapb a1 b1 fast_line fast_line_b vdd vss vdd vss sro_stage
.ends sro_ring
