cell_leak: one bitcell's hold leakage against its supply V_M, from a transient (run at ff, 85 C, 1.32 V)
* Hold bias: WL = 0, NW = VDD, BL = BLB = 0, V_S = 0 (the pull-down sources at VSS: the leakage without the L-SVL;
* the array with the L-SVL in hold is in benches/hold_snm.sp and the whole-macro hold bench). In hold the periphery supply is off and the column's precharge and
* write devices leave the bitlines near 0; holding them at 0 gives the largest access-device leakage (Q side: Vds
* = V_M), so this is the cell's upper bound. The cell stores 1 (Q high) from .ic. V_M steps through 0.6 .. 1.32 V
* (a bench source, characterisation only), 200 ns a step; each figure is the average current from V_M plus the
* pull-up body current from NW over the last 50 ns of its step. qmin_mv checks that the cell kept its 1.
X1 BL BLB WL VM 0 NW 0 bitcell
* X2: the same cell with each bitline at the level that it floats to with this cell alone (BL at Q = V_M, BLB at
* QB = 0): no access-device leakage, the lower bound. A real column's floating bitlines, with cells storing both
* values, lie between.
X2 VM2 0 WL VM2 0 NW 0 bitcell
Vvm2 VM2 VM 0
Vdd VDD 0 {vdd}
Vnw NW VDD 0
Vwl WL 0 0
Vbl BL 0 0
Vblb BLB 0 0
Vvm VM 0 PWL(0 0.6 200n 0.6 201n 0.7 400n 0.7 401n 0.8 600n 0.8 601n 0.9 800n 0.9 801n 1.0 1000n 1.0
+ 1001n 1.1 1200n 1.1 1201n 1.2 1400n 1.2 1401n {vdd} 1600n {vdd})
.ic v(x1.q)=0.6 v(x1.qb)=0 v(x2.q)=0.6 v(x2.qb)=0
.option method=gear
.save i(vvm) i(vvm2) i(vnw) v(x1.q) v(x1.qb) v(x2.q) v(x2.qb) v(vm)
.control
tran 0.5n 1600n uic
* Vnw feeds both cells' bodies (about 1 pA each, printed below): the figures take all of it, an overestimate
let ileak = -(i(vvm)-i(vvm2)+i(vnw))*1e12
let ilb = -(i(vvm2))*1e12
meas tran leak_pa_vm600 avg ileak from=150n to=200n
meas tran leak_pa_vm700 avg ileak from=350n to=400n
meas tran leak_pa_vm800 avg ileak from=550n to=600n
meas tran leak_pa_vm900 avg ileak from=750n to=800n
meas tran leak_pa_vm1000 avg ileak from=950n to=1000n
meas tran leak_pa_vm1100 avg ileak from=1150n to=1200n
meas tran leak_pa_vm1200 avg ileak from=1350n to=1400n
meas tran leak_pa_vm1320 avg ileak from=1550n to=1600n
meas tran leak_lb_pa_vm600 avg ilb from=150n to=200n
meas tran leak_lb_pa_vm800 avg ilb from=550n to=600n
meas tran leak_lb_pa_vm1000 avg ilb from=950n to=1000n
meas tran leak_lb_pa_vm1320 avg ilb from=1550n to=1600n
let ibody = -i(vnw)*1e12
meas tran body_pa_vm600 avg ibody from=150n to=200n
meas tran body_pa_vm1320 avg ibody from=1550n to=1600n
let qd = (v(x1.q)-v(x1.qb))*1000
meas tran qmin_mv min qd from=100n to=1600n
let qd2 = (v(x2.q)-v(x2.qb))*1000
meas tran qmin_lb_mv min qd2 from=100n to=1600n
.endc
.end
