* A logic block on the small cells, for the pin load tests

.subckt logic a b y z vdd vss
X1 a vss vss vdd vdd n1 small_inv
X2 a vss vss vdd vdd y small_buf
X3 b vss vss vdd vdd n2 small_long
X4 n1 vss vss vdd vdd z small_inv
X5 vss vss vdd vdd n3 n4 small_tie
.ends logic
