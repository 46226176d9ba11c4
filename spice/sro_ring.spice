* Switched-frequency ring oscillator

* Ring stage, two halves
* Half A carries the pull-up enable and a pull-down hold, half B the mirror
* image, so the starting stage can be frozen with A low and B high. The other
* stages tie release high and releaseb low. The sizes hold against the drawn
* ring's wiring, 14.6 to 15.2 fF on every ring node, about as much as the devices.
.subckt sro_stage ina inb outa outb fast fastb release releaseb vdd vss
+ wmn=1.25 wmp=2.9
+ wdn=2.0 wdp=6.0 wsn=13 wsp=15
+ wen=10.4 wep=24

* half A supply enable
xepa vpa releaseb vdd vdd sky130_fd_pr__pfet_01v8 w={wep} l=0.15 as={0.29*wep} ad={0.29*wep} ps={2*(wep+0.29)} pd={2*(wep+0.29)} nf=1 $ 8 fingers, little series resistance in the pull-up; wider widens every stage

* half A main inverter
xmpa outa ina vpa vdd sky130_fd_pr__pfet_01v8 w={wmp} l=0.15 as={0.29*wmp} ad={0.29*wmp} ps={2*(wmp+0.29)} pd={2*(wmp+0.29)} nf=1 $ sets f_L, 188 MHz at ss_cold, 2.3x the pull-down for even edges
xmna outa ina vss vss sky130_fd_pr__nfet_01v8 w={wmn} l=0.15 as={0.29*wmn} ad={0.29*wmn} ps={2*(wmn+0.29)} pd={2*(wmn+0.29)} nf=1 $ sets f_L

* half A fast branch
xspa spa fastb vpa vdd sky130_fd_pr__pfet_01v8 w={wsp} l=0.15 as={0.29*wsp} ad={0.29*wsp} ps={2*(wsp+0.29)} pd={2*(wsp+0.29)} nf=1 $ switch, 2.5x its driver so the stack acts near one device
xdpa outa ina spa vdd sky130_fd_pr__pfet_01v8 w={wdp} l=0.15 as={0.29*wdp} ad={0.29*wdp} ps={2*(wdp+0.29)} pd={2*(wdp+0.29)} nf=1 $ with xdna sets f_H/f_L, 2.21 at tt
xsna sna fast vss vss sky130_fd_pr__nfet_01v8 w={wsn} l=0.15 as={0.29*wsn} ad={0.29*wsn} ps={2*(wsn+0.29)} pd={2*(wsn+0.29)} nf=1 $ 6.5x its driver: a rising and a falling transit speed up alike, within 3.2% at tt
xdna outa ina sna vss sky130_fd_pr__nfet_01v8 w={wdn} l=0.15 as={0.29*wdn} ad={0.29*wdn} ps={2*(wdn+0.29)} pd={2*(wdn+0.29)} nf=1 $ narrower than xdpa/2.3, so that a falling transit speeds up no more than a rising one

* half A hold and coupling
xhna outa releaseb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum, only holds a node
xcpa outa outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum, locks the halves in antiphase
xcna outa outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum, locks the halves in antiphase

* half B supply enable
xenb vnb release vss vss sky130_fd_pr__nfet_01v8 w={wen} l=0.15 as={0.29*wen} ad={0.29*wen} ps={2*(wen+0.29)} pd={2*(wen+0.29)} nf=1 $ 8 fingers, as little series resistance as xepa

* half B main inverter
xmpb outb inb vdd vdd sky130_fd_pr__pfet_01v8 w={wmp} l=0.15 as={0.29*wmp} ad={0.29*wmp} ps={2*(wmp+0.29)} pd={2*(wmp+0.29)} nf=1 $ as xmpa
xmnb outb inb vnb vss sky130_fd_pr__nfet_01v8 w={wmn} l=0.15 as={0.29*wmn} ad={0.29*wmn} ps={2*(wmn+0.29)} pd={2*(wmn+0.29)} nf=1 $ as xmna

* half B fast branch
xspb spb fastb vdd vdd sky130_fd_pr__pfet_01v8 w={wsp} l=0.15 as={0.29*wsp} ad={0.29*wsp} ps={2*(wsp+0.29)} pd={2*(wsp+0.29)} nf=1 $ as xspa
xdpb outb inb spb vdd sky130_fd_pr__pfet_01v8 w={wdp} l=0.15 as={0.29*wdp} ad={0.29*wdp} ps={2*(wdp+0.29)} pd={2*(wdp+0.29)} nf=1 $ as xdpa
xsnb snb fast vnb vss sky130_fd_pr__nfet_01v8 w={wsn} l=0.15 as={0.29*wsn} ad={0.29*wsn} ps={2*(wsn+0.29)} pd={2*(wsn+0.29)} nf=1 $ as xsna
xdnb outb inb snb vss sky130_fd_pr__nfet_01v8 w={wdn} l=0.15 as={0.29*wdn} ad={0.29*wdn} ps={2*(wdn+0.29)} pd={2*(wdn+0.29)} nf=1 $ as xdna

* half B hold and coupling
xhpb outb release vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum, only holds a node
xcpb outb outa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ as xcpa
xcnb outb outa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ as xcna
.ends sro_stage

* Release gate, NOR of start_fast (input a) and run
* Input a is a low-threshold device so that the gate fires early on the slow
* edge that start_fast carries from the Start pin. The rising output stops the
* ring after clear, and stage 0 can pass a runt edge while releaseb is between
* the rails, so the pull-up is not minimum.
.subckt sro_nor2 a b y vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 nf=1 $ releaseb rises in about 0.8 ns at ss_cold, wider loads start_fast
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 nf=1 $ as xpa
xna y a vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 as=6.96 ad=6.96 ps=48.58 pd=48.58 nf=1 $ releaseb crosses half supply about 45 ps after the pin at ss_cold, wider gains little
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ run arrives late, so a small device will do
.ends sro_nor2

* Ring
.subckt sro_ring start_fast run fast tap tapb vdd vss

* release
xrelease start_fast run releaseb vdd vss sro_nor2
xrelp release releaseb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1 $ frees half B soon after half A
xreln release releaseb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum, the falling output is not timed

* fast driver
xfcp fast_line_b fast vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58 nf=1 $ drives 30 p-switches and the line, about 0.8 pF, in 0.5 ns at ss_cold
xfcn fast_line_b fast vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1 $ drives 30 p-switches
xfip fast_in_b fast vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 as=0.928 ad=0.928 ps=6.98 pd=6.98 nf=1 $ first of two, small load on the fast pin
xfin fast_in_b fast vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 as=0.464 ad=0.464 ps=3.78 pd=3.78 nf=1 $ first of two
xftp fast_line fast_in_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58 nf=1 $ drives 30 n-switches and the line, about 0.4 pF, in 0.2 ns at ss_cold
xftn fast_line fast_in_b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1 $ drives 30 n-switches

* stages, stage 0 starts the ring
xstage0 a14 b14 tap tapb fast_line fast_line_b release releaseb vdd vss sro_stage
xstage1 tap tapb a1 b1 fast_line fast_line_b vdd vss vdd vss sro_stage
xstage2 a1 b1 a2 b2 fast_line fast_line_b vdd vss vdd vss sro_stage
xstage3 a2 b2 a3 b3 fast_line fast_line_b vdd vss vdd vss sro_stage
xstage4 a3 b3 a4 b4 fast_line fast_line_b vdd vss vdd vss sro_stage
xstage5 a4 b4 a5 b5 fast_line fast_line_b vdd vss vdd vss sro_stage
xstage6 a5 b5 a6 b6 fast_line fast_line_b vdd vss vdd vss sro_stage
xstage7 a6 b6 a7 b7 fast_line fast_line_b vdd vss vdd vss sro_stage
xstage8 a7 b7 a8 b8 fast_line fast_line_b vdd vss vdd vss sro_stage
xstage9 a8 b8 a9 b9 fast_line fast_line_b vdd vss vdd vss sro_stage
xstage10 a9 b9 a10 b10 fast_line fast_line_b vdd vss vdd vss sro_stage
xstage11 a10 b10 a11 b11 fast_line fast_line_b vdd vss vdd vss sro_stage
xstage12 a11 b11 a12 b12 fast_line fast_line_b vdd vss vdd vss sro_stage
xstage13 a12 b12 a13 b13 fast_line fast_line_b vdd vss vdd vss sro_stage
xstage14 a13 b13 a14 b14 fast_line fast_line_b vdd vss vdd vss sro_stage
.ends sro_ring
