RC network whose waveforms form wrdata_rc.txt
vin in 0 pulse(0 1.8 0.1n 30p 30p 0.47n 1n)
r1 in xdut.t1p 1k
c1 xdut.t1p 0 100f
r2 in out 2k
c2 out 0 100f
.tran 20p 0.8n
.control
run
set wr_singlescale
set wr_vecnames
wrdata wrdata_rc.txt v(xdut.t1p) v(out) i(vin)
.endc
.end
