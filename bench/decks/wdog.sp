* watchdog oscillator on its own, for its supply current
vsupply vdd 0 {vdd}

* enable from the logic, through its output impedance
vensrc ensrc 0 pwl(0 0 0.1n 0 0.125n {vdd})
ren ensrc en 1k
xwdog en ck vdd 0 wdog

* the loss-of-reference detector's flop clocks and their wire
cl_ck ck 0 3f

.option method=trap chgtol=1e-17 klu rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(ck) i(vsupply)
tran 1p ${stop} 0 20p
wrdata wave.txt v(ck) i(vsupply)
echo bench finished
.endc
