pgate_tb: periphery header, wake, droop under a current pulse, off leakage
* xdut: PGB from a kit buffer (sg13g2_buf_4) on VDD. PGB falls at 20 ns (wake) and VDDP rises with its decoupling.
* From 100 ns the periphery draws 0.1 mA (its estimated average at 50 MHz); at 200 ns a pulse of 3 mA peak,
* 50 ps edges, 100 ps flat (0.45 pC: about the charge to restore 16 bitlines of ~20 fF after a write).
* xoff: a second header kept off (PGB = VDD) with VDDP held at 0 V, the largest drain-source voltage: its current is
* the off leakage (taken at 300-400 ns).
xdut pgb vddp vdd 0 pgate
xoff vdd vddpo vdd 0 pgate
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vpo vddpo 0 0
xbpgb pgb pgbs vbuf 0 sg13g2_buf_4
vpgb pgbs 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
iload vddp 0 pwl(0 0 100n 0 101n 0.1m 200n 0.1m 200.05n 3m 200.15n 3m 200.2n 0.1m)
.option reltol=1e-4 method=gear
.save v(vdd) v(pgb) v(vddp) i(vpo) i(vdd)
.tran 10p 400n
.control
run
meas tran vsup find v(vdd) at=1n
let v90 = 0.9*vsup
meas tran t_wake_s trig v(pgb) val=0.6 fall=1 targ v(vddp) val=v90 rise=1
meas tran vddp_dc find v(vddp) at=199n
meas tran vddp_min min v(vddp) from=199n to=220n
meas tran ioff avg i(vpo) from=300n to=400n
let t_wake_ns = t_wake_s*1e9
let dc_drop_mv = (vsup - vddp_dc)*1000
let droop_mv = (vddp_dc - vddp_min)*1000
let off_leak_na = abs(ioff)*1e9
print t_wake_ns dc_drop_mv droop_mv off_leak_na
.endc
.end
