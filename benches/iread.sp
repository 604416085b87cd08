iread: bitcell read current against the word-line level V_W, nominal and -3.5 sigma access device
* Characterisation of the cell's read path (access device in series with the pull-down), not a circuit of the
* macro. Both cells store 0 (Q low, BL side), BL and BLB held at VDD, V_M = VDD, WL = VDD + dv with dv swept from
* -0.7 V to 0. I_read = current that the cell sinks from BL, from a DC sweep (the state is set by .nodeset and kept
* by the sweep's continuation; a read-stable cell keeps it by itself).
* Weak cell: the reading access device with its threshold 3.5 sigma high. The kit gives sigma(Vt) = 3.9 mV um /
* sqrt(W L) for sg13_lv_nmos (its mismatch library also varies w, l and mobility: this bench takes Vt alone).
* It is modelled by a gate offset: the weak cell's WL is dvt below the nominal WL (a bench source, not part of the
* macro). The other access device shares that WL, but it connects BLB (VDD) to QB (at V_M): it carries no current,
* so the offset acts on the reading device alone.
* the access device's size in cells/bitcell.sch
.param wpg = 0.20 lpg = 0.13
.param dvt = {3.5*3.9e-3/sqrt(wpg*lpg)}
X1 BL1 BLB WL1 VM 0 NW 0 bitcell
X2 BL2 BLB WL2 VM 0 NW 0 bitcell
Vdd VDD 0 {vdd}
Vnw NW VDD 0
Vvm VM VDD 0
Vblb BLB VDD 0
Vbl1 BL1 VDD 0
Vbl2 BL2 VDD 0
Vdw WL1 VDD 0
Vdvt WL2 WL1 {-dvt}
.nodeset v(x1.q)=0 v(x1.qb)={vdd} v(x2.q)=0 v(x2.qb)={vdd}
.control
dc vdw -0.7 0 0.01
let inom = -i(vbl1)*1e6
let iweak = -i(vbl2)*1e6
meas dc iread_nom_ua_m500 find inom at=-0.5
meas dc iread_nom_ua_m400 find inom at=-0.4
meas dc iread_nom_ua_m300 find inom at=-0.3
meas dc iread_nom_ua_m200 find inom at=-0.2
meas dc iread_nom_ua_m100 find inom at=-0.1
meas dc iread_nom_ua_m0 find inom at=0
meas dc iread_weak_ua_m500 find iweak at=-0.5
meas dc iread_weak_ua_m400 find iweak at=-0.4
meas dc iread_weak_ua_m300 find iweak at=-0.3
meas dc iread_weak_ua_m200 find iweak at=-0.2
meas dc iread_weak_ua_m100 find iweak at=-0.1
meas dc iread_weak_ua_m0 find iweak at=0
meas dc vnw_max_weak_0u4 when iweak=0.4
let vnw_max_mv_weak_0u4 = -vnw_max_weak_0u4*1000
print vnw_max_mv_weak_0u4
let dvt_mv = 1000*3.5*3.9e-3/sqrt(0.20*0.13)
print dvt_mv
let q1 = v(x1.q)
let q2 = v(x2.q)
meas dc q_nom_max max q1
meas dc q_weak_max max q2
.endc
.end
