* Ideal ring with the ports and node names of sro_ring, for testing the ring block-run decks
* Each half is a ring of 15 inverters whose outputs charge 10 fF through a resistor, chosen by
* the kind of transit and by fast: rfu and rfd held fast, rsu and rsd held slow (rising, falling);
* while fast moves, the conductance moves with it from the slow one to the fast one.
* soft is the input swing, in volts, over which an output's target turns. A sharp turn (0.02 V)
* makes each transit R C ln 2 after its input's crossing, so a speed-up is a resistor ratio. A soft
* one (0.3 V) with all four resistors scaled together makes the switch an exact change of the
* ring's time scale, an instant change of frequency.
* Stage 0 of each half is held (a0 low, b0 high) while start_fast is low, as in sro_ring; with
* bfree=0 half B stays held, so that its edges are missing.
.subckt ideal_inv in out fast hold vdd vss rfu=3k rfd=3k rsu=6k rsd=6k held=0 soft=0.02
* target of the output: the inverted input, or the held level while hold is low
btgt tgt vss v = v(hold, vss) > 0.9 ? 1.8 * (0.5 - 0.5 * tanh((v(in, vss) - 0.9) / {soft})) : {held}
rtgt tgt vss 1meg
* the conductance moves from the slow to the fast one as fast rises from 0 to 1.8 V, so that a
* switch has no step that the simulator's time grid could place
bfastw w vss v = min(max(v(fast, vss) / 1.8, 0), 1)
rfastw w vss 1meg
bcharge vss out i = (v(tgt, vss) - v(out, vss)) * (v(tgt, vss) > v(out, vss)
+ ? v(w, vss) / {rfu} + (1 - v(w, vss)) / {rsu}
+ : v(w, vss) / {rfd} + (1 - v(w, vss)) / {rsd})
cout out vss 10f
.ends

.subckt sro_ring start_fast run fast tap tapb vdd vss rfu=3k rfd=3k rsu=6k rsd=6k bfree=1 soft=0.02
bstartb startb vss v = {bfree} * v(start_fast, vss)
xa0 a14 a0 fast start_fast vdd vss ideal_inv rfu={rfu} rfd={rfd} rsu={rsu} rsd={rsd} held=0 soft={soft}
xb0 b14 b0 fast startb vdd vss ideal_inv rfu={rfu} rfd={rfd} rsu={rsu} rsd={rsd} held=1.8 soft={soft}
xa1 a0 a1 fast vdd vdd vss ideal_inv rfu={rfu} rfd={rfd} rsu={rsu} rsd={rsd} soft={soft}
xb1 b0 b1 fast vdd vdd vss ideal_inv rfu={rfu} rfd={rfd} rsu={rsu} rsd={rsd} soft={soft}
xa2 a1 a2 fast vdd vdd vss ideal_inv rfu={rfu} rfd={rfd} rsu={rsu} rsd={rsd} soft={soft}
xb2 b1 b2 fast vdd vdd vss ideal_inv rfu={rfu} rfd={rfd} rsu={rsu} rsd={rsd} soft={soft}
xa3 a2 a3 fast vdd vdd vss ideal_inv rfu={rfu} rfd={rfd} rsu={rsu} rsd={rsd} soft={soft}
xb3 b2 b3 fast vdd vdd vss ideal_inv rfu={rfu} rfd={rfd} rsu={rsu} rsd={rsd} soft={soft}
xa4 a3 a4 fast vdd vdd vss ideal_inv rfu={rfu} rfd={rfd} rsu={rsu} rsd={rsd} soft={soft}
xb4 b3 b4 fast vdd vdd vss ideal_inv rfu={rfu} rfd={rfd} rsu={rsu} rsd={rsd} soft={soft}
xa5 a4 a5 fast vdd vdd vss ideal_inv rfu={rfu} rfd={rfd} rsu={rsu} rsd={rsd} soft={soft}
xb5 b4 b5 fast vdd vdd vss ideal_inv rfu={rfu} rfd={rfd} rsu={rsu} rsd={rsd} soft={soft}
xa6 a5 a6 fast vdd vdd vss ideal_inv rfu={rfu} rfd={rfd} rsu={rsu} rsd={rsd} soft={soft}
xb6 b5 b6 fast vdd vdd vss ideal_inv rfu={rfu} rfd={rfd} rsu={rsu} rsd={rsd} soft={soft}
xa7 a6 a7 fast vdd vdd vss ideal_inv rfu={rfu} rfd={rfd} rsu={rsu} rsd={rsd} soft={soft}
xb7 b6 b7 fast vdd vdd vss ideal_inv rfu={rfu} rfd={rfd} rsu={rsu} rsd={rsd} soft={soft}
xa8 a7 a8 fast vdd vdd vss ideal_inv rfu={rfu} rfd={rfd} rsu={rsu} rsd={rsd} soft={soft}
xb8 b7 b8 fast vdd vdd vss ideal_inv rfu={rfu} rfd={rfd} rsu={rsu} rsd={rsd} soft={soft}
xa9 a8 a9 fast vdd vdd vss ideal_inv rfu={rfu} rfd={rfd} rsu={rsu} rsd={rsd} soft={soft}
xb9 b8 b9 fast vdd vdd vss ideal_inv rfu={rfu} rfd={rfd} rsu={rsu} rsd={rsd} soft={soft}
xa10 a9 a10 fast vdd vdd vss ideal_inv rfu={rfu} rfd={rfd} rsu={rsu} rsd={rsd} soft={soft}
xb10 b9 b10 fast vdd vdd vss ideal_inv rfu={rfu} rfd={rfd} rsu={rsu} rsd={rsd} soft={soft}
xa11 a10 a11 fast vdd vdd vss ideal_inv rfu={rfu} rfd={rfd} rsu={rsu} rsd={rsd} soft={soft}
xb11 b10 b11 fast vdd vdd vss ideal_inv rfu={rfu} rfd={rfd} rsu={rsu} rsd={rsd} soft={soft}
xa12 a11 a12 fast vdd vdd vss ideal_inv rfu={rfu} rfd={rfd} rsu={rsu} rsd={rsd} soft={soft}
xb12 b11 b12 fast vdd vdd vss ideal_inv rfu={rfu} rfd={rfd} rsu={rsu} rsd={rsd} soft={soft}
xa13 a12 a13 fast vdd vdd vss ideal_inv rfu={rfu} rfd={rfd} rsu={rsu} rsd={rsd} soft={soft}
xb13 b12 b13 fast vdd vdd vss ideal_inv rfu={rfu} rfd={rfd} rsu={rsu} rsd={rsd} soft={soft}
xa14 a13 a14 fast vdd vdd vss ideal_inv rfu={rfu} rfd={rfd} rsu={rsu} rsd={rsd} soft={soft}
xb14 b13 b14 fast vdd vdd vss ideal_inv rfu={rfu} rfd={rfd} rsu={rsu} rsd={rsd} soft={soft}
btap tap vss v = v(a0, vss)
btapb tapb vss v = v(b0, vss)
.ends
