RC step, generator of waves_rc.txt (run ngspice -b waves_rc.cir in tests/cases), the reference file for the waveform reader
vin in 0 pulse(0 1.8 1n 100p 100p 4n 10n)
r1 in out 1k
c1 out 0 1p
r2 out far 10
c2 far 0 1f
.control
set wr_singlescale
set wr_vecnames
tran 50p 12n
wrdata waves_rc.txt v(in) v(out) v(far) i(vin)
.endc
.end
