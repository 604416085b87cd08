hold_snm: hold static noise margin (butterfly square) of one bitcell at the hold levels of the real M-SVL and L-SVL
* The M-SVL and L-SVL (msvl, lsvl, every device with its own mismatch) in hold: ENR = 0 (footer off, only msvl's
* two-diode stack; WSK = 0), CM = 1, PDM = 1 (no pulse), trim code as at this corner. Their load is the array's leakage in hold,
* every word line and RWL at 0, bitlines floating: the 272 other cells are kit MOS with m= in the array's own
* topology and sizes (spice/array.spice, scripts/gen_array.py), so V_M and V_S settle where the array puts them:
*   data cells, a checkerboard: 128 storing 1 (LA) and 128 storing 0 (LB), each device m = 128; both groups'
*   access devices on one bitline pair (BLE, BLBE), which carries 8 cells of each state as every real bitline does;
*   replica column: 4 rcells (RA, pull-down gate on V_M) and 12 bitcells (RB, BLB at VDD) on RBL, with the dummy
*   column load on RBL (array.spice, devices copied as they are).
* The word-line gate loads on RWL (drain and source at VSS or VDD) touch neither VM nor VS and are left out.
* Why this is the array's load: in hold each cell is the same six devices at the same four node voltages (V_M, V_S,
* its bitlines, WL = 0), so 128 cells in one state draw 128 times one cell's current: a device with m = 128 is that
* current. Its mismatch is the kit's, averaged over m (sigma / sqrt(m W L)), as a sum of 128 draws nearly is; the
* sum of 128 lognormal leakages is some 10-40 % above the nominal one (exp(sigma^2/2) in units of n vT), which moves
* V_M and V_S by under 10 mV (n vT ln 1.4). Compared with the full array (272 subcircuit instances, each with its
* mismatch) at nominal: docs/notes/hold-snm-lumped.md.
* The cell under test is bitcell_ol (the bitcell with its loop opened, scripts/open_loop.py) on the bitline pair,
* WL = 0, with its own mismatch. Its supplies VMT and VST are set to V_M and V_S of the operating point (a static
* noise margin is taken at fixed supplies): swept on VM and VS themselves, its own crowbar current near the
* metastable point (uA at ff) would pull the SVLs far from their hold levels, which a holding cell never does.
* One .dc sweep of QIN = QBIN from 0 to V_M + 50 mV gives both half-cell curves of the same draw; meas.butterfly
* hold reads hold_curves.txt and prints the smaller eye as snm_mv.
* Why a .dc and not a transient: in hold V_S and V_M move by pA to nA into some 100 fF, over milliseconds at ss;
* every node carries current in hold, so the operating point is defined.
.param code = {trim}
* start the operating point near the hold levels: from far off gmin stepping with pA currents is slow at ss
.nodeset v(vm)={vdd-0.4} v(vs)=0.1 v(rbl)=0.1 v(ble)=0.1 v(blbe)=0.1
.nodeset v(qa)={vdd-0.4} v(qba)=0.1 v(qb_)=0.1 v(qbb)={vdd-0.4} v(rq)=0.1 v(rqb)={vdd-0.4} v(cq)=0.1 v(cqb)={vdd-0.4}
Vdd VDD 0 {vdd}
* WSK = 0: the M-SVL's write sink and write base leg are off in hold; the two-diode stack is the hold path
Xmsvl CM PDM 0 T0 T1 T2 T3 ENR VM VDD 0 msvl
Xlsvl ENR VS VDD 0 lsvl
Vcm CM 0 {vdd}
Vpdm PDM 0 {vdd}
Venr ENR 0 0
Vt0 T0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vt1 T1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 T2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 T3 0 {vdd*(floor(code/8)-2*floor(code/16))}
* data cells storing 1: Q (QA) high, m = 128
XLA1 QA QBA VM VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=128
XLA2 QA QBA VS 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=128
XLA3 QBA QA VM VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=128
XLA4 QBA QA VS 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=128
XLA5 BLE 0 QA 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=128
XLA6 BLBE 0 QBA 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=128
* data cells storing 0: Q (QB_) low, m = 128
XLB1 QB_ QBB VM VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=128
XLB2 QB_ QBB VS 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=128
XLB3 QBB QB_ VM VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=128
XLB4 QBB QB_ VS 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=128
XLB5 BLE 0 QB_ 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=128
XLB6 BLBE 0 QBB 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=128
* replica column: 4 rcells (Q held at V_S by the pull-down whose gate is on V_M), BL = RBL, BLB = VDD, RWL = 0
XRA1 RQ RQB VM VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=4
XRA2 RQ VM VS 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=4
XRA3 RQB RQ VM VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=4
XRA4 RQB RQ VS 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=4
XRA5 RBL 0 RQ 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=4
XRA6 VDD 0 RQB 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=4
* 12 bitcells of the replica column, word line at VSS, BL = RBL, BLB = VDD (QB high)
XRB1 CQ CQB VM VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=12
XRB2 CQ CQB VS 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=12
XRB3 CQB CQ VM VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=12
XRB4 CQB CQ VS 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=12
XRB5 RBL 0 CQ 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=12
XRB6 VDD 0 CQB 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=12
* dummy column load on RBL, as in spice/array.spice
XDPE RBL VDD RBL VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XDW1 RBL VDD RWN 0 sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
XDW2 RWN 0 0 0 sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
XDI RBL 0 RS VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XDS1 RS VDD RS VDD sg13_lv_pmos w=1.0u l=0.4u ng=1 m=1
XDS2 VDD RS VDD VDD sg13_lv_pmos w=1.0u l=0.4u ng=1 m=1
XDS3 RS 0 0 0 sg13_lv_nmos w=2.0u l=0.5u ng=1 m=1
XDS4 VDD RS VDD 0 sg13_lv_nmos w=2.0u l=0.5u ng=1 m=1
* the cell under test
Xc BLE BLBE 0 VMT VST VDD 0 QIN QBIN bitcell_ol
Vmt VMT 0 {vdd-0.6}
Vst VST 0 0
Vin QIN 0 0
Vinb QBIN QIN 0
.control
set wr_vecnames
op
let vmh = v(vm)
let vsh = v(vs)
let vdiff = v(vm)-v(vs)
echo vm_hold = $&vmh
echo vs_hold = $&vsh
echo vm_minus_vs = $&vdiff
alter vmt dc = vmh
alter vst dc = vsh
* QIN = QBIN from 0 to 50 mV past V_M in 10 mV steps (both eyes lie between V_S and V_M)
let vend = vmh + 0.05
dc vin 0 $&vend 0.01
wrdata hold_curves.txt v(qin) v(xc.qb) v(xc.q)
.endc
.end
