* Start receiver, arming and run latch

* Two-input NOR for the latches
.subckt rx_nor2 a b y vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 nf=1 $ series pair, 3x the pull-down for even edges
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 nf=1 $ series pair
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
.ends rx_nor2

* Inverter
.subckt rx_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1 $ 2x the pull-down
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
.ends rx_inv

.subckt start_rx start clear start_fast run start_level vdd vss

* fast path
* A pass gate forms start_fast = start AND armed, so the Start edge reaches
* the ring without two gate delays. The pin then also drives the ring's release
* gate and the run latch. The n-device is low-threshold, so start_fast follows
* the pin well past half supply before the p-device has to take over.
xpassn start pass_n start_fast vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1 $ carries the edge, start_fast follows the pin by about 7 ps at ss_cold
xpassp start pass_p start_fast vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 nf=1 $ only finishes the edge, narrow to keep the pin's load down
xoff start_fast pass_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum, holds start_fast low while disarmed

* pass gate drivers
* The Start edge lifts pass_n about 0.25 V above the supply through the pass
* device's gate, which speeds the edge. A stronger xpassnp holds pass_n down
* and costs about 8 ps of first edge at ss_cold, so it stays at 2 um.
xpassnp pass_n armed_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ turns the 10 um pass device on 270 ps after clear falls at typical
xpassnn pass_n armed_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1 $ drives the 10 um pass device
xpasspp pass_p armed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ drives the 6 um pass device
xpasspn pass_p armed vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 nf=1 $ holds pass_p low against the pin's edge

* level buffer
xlevel1 start start_n vdd vss rx_inv
xlevel2 start_n start_level vdd vss rx_inv

* arming latch, set only with clear and start both low
xarmset clear start_level arm_set vdd vss rx_nor2
xarm1 clear armed_b armed vdd vss rx_nor2
xarm2 arm_set armed armed_b vdd vss rx_nor2

* run latch, reset dominant
xrun1 clear run_qb run_q vdd vss rx_nor2
xrun2 start_fast run_q run_qb vdd vss rx_nor2
xrunbuf1 run_q run_b vdd vss rx_inv
xrunbuf2 run_b run vdd vss rx_inv

* wire estimates
cwstart start vss 2f
cwfast start_fast vss 2f
cwrun run vss 2f
cwlevel start_level vss 2f
.ends start_rx
