read_margin: static read margin (butterfly square) of one bitcell under read bias from the real SVLs
* V_M from the M-SVL in read mode (CM = 0: pSm on); V_S from the L-SVL with its footer on (ENR = 1), loaded by the
* rest of a reading row; the word line from one word-line driver (the row decoder's: pMOS 1.6u, nMOS 0.4u, its input
* low) on V_W from the W-SVL in read mode (PCW = 1, NCW = 1, NDW = 0, NDB = 1: the followers at the bias current)
* raised by dvw (below); BL = BLB = VDD. TRIM from {trim}, every control through a kit buffer.
* The levels are the macro's in a read (review F13; the table in docs/design.md, "Block benches at the macro's
* levels"):
* - V_W: the highest V_W that a read sees. The W-SVL here settles at its static read level; in the macro a read
*   right after a write at t_CKL starts above it at the cold corners, since the NDW pulse leaves V_W high and the
*   bias pulls it down slowly: V_W at the read's CLK rise, against the static level of the same code (access bench,
*   extracted array, code 8, `signoff sim signoff/sram16x16.toml access --corner C -j 1`, and svl_levels' vw_r_trim):
*   sf 0.7887 V against 0.7606 (+28.1 mV), ss 0.7494 against 0.7410 (+8.4), tt, ff, fs +1.2 to +1.8 mV (after
*   0.5 us in read or back to back). dvw = 30 mV, the largest of these rounded up, at every corner: harsher than the
*   macro by 2 mV at sf and up to 29 mV elsewhere, never kinder (the deck cannot tell the corners apart).
* - V_S: the footer carries the read current of the whole row: this cell, 15 more bitcells and the 4 replica cells
*   (rcell; RWL sits at the same V_W) with their bitlines held at VDD (precharge still on: the most current, so the
*   highest V_S; in the macro the bitlines fall and V_S with them), the other 19 as read-current paths (below).
*   Macro (access bench, V_S while WL is high): ss 3.3 mV, tt 11.6, ff 23.9, sf 5.3, fs 20.9; here (vs_read) ss 5.4,
*   tt 12.6, ff 22.8 (1.08 V) and 32.1 (1.32 V), sf 7.5, fs 28.3 (1.32 V).
* - V_M: VDD through pSm (the macro's V_M dips 1-9 mV under VDD while a word line is high: ss 1.4 mV, ff 8.9).
* The cell is bitcell_ol (the bitcell with its loop opened, scripts/open_loop.py): one sweep of QIN = QBIN from 0 to
* VDD gives both half-cell curves of the same mismatch draw; meas.butterfly reads read_curves.txt.
* Why a transient and not a .dc: in read mode (V_M = VDD) the M-SVL's hold leg (two diodes in series from VDD to
* V_M) carries no current and its midpoint has no DC value (held by sub-pA leakage, gmin level at ss/-20 C), so
* a .dc sweep lets it jump and may not converge (a sample at ss, 1.08 V failed so). A transient keeps that node's
* charge, as the circuit does. It starts from nothing (uic, no operating point to find): VDD ramps in 100 ns and
* the SVLs reach their read levels by 1 us (the slowest, V_W on C_W = 1 pF at the 1 uA bleed, settles with a
* time constant of about 40 ns); then QIN = QBIN ramps 0 -> VDD in 2 us, quasi-static (the node currents this
* ramp costs are a few nA against the uA the half-cells carry), and only the ramp is written, on a 10 ns grid.
* Printed: vw_read (the word line's supply, V_W + dvw), vw_svl_read (the W-SVL's own level), vm_read, vs_read: the
* levels at the ramp start.
.param code = {trim}
.param dvw = 0.03
.param t0 = 1u
.param tr = 2u
Vdd VDD 0 PWL(0 0 100n {vdd})
Xm CM PDM 0 T0 T1 T2 T3 ENR VM VDD 0 msvl
Xl ENR VS VDD 0 lsvl
Xw PCW NCW NDW NDB T0 T1 T2 T3 VW VDD 0 wsvl
Xb_cm CM 0 VDD 0 sg13g2_buf_4
Xb_pdm PDM VDD VDD 0 sg13g2_buf_4
Xb_enr ENR VDD VDD 0 sg13g2_buf_4
Xb_pcw PCW VDD VDD 0 sg13g2_buf_4
Xb_ncw NCW VDD VDD 0 sg13g2_buf_4
Xb_ndw NDW 0 VDD 0 sg13g2_buf_4
Xb_ndb NDB VDD VDD 0 sg13g2_buf_4
* trim bits: each buffer's input is VDD times the bit (0 or 1), so it follows the supply ramp
Es_t0 sT0 0 VDD 0 {floor(code/1)-2*floor(code/2)}
Es_t1 sT1 0 VDD 0 {floor(code/2)-2*floor(code/4)}
Es_t2 sT2 0 VDD 0 {floor(code/4)-2*floor(code/8)}
Es_t3 sT3 0 VDD 0 {floor(code/8)-2*floor(code/16)}
Xb_t0 T0 sT0 VDD 0 sg13g2_buf_4
Xb_t1 T1 sT1 VDD 0 sg13g2_buf_4
Xb_t2 T2 sT2 VDD 0 sg13g2_buf_4
Xb_t3 T3 sT3 VDD 0 sg13g2_buf_4
* the highest V_W a read sees: the W-SVL's level + dvw (header)
Vdvw VWR VW {dvw}
* word-line driver of the selected row (the row decoder's XMWL*DP / XMWL*DN), input low
XPD WL 0 VWR VWR sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
XND WL 0 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
Xc VDD VDD WL VM VS VDD 0 QIN QBIN bitcell_ol
* the rest of the reading row on V_S: 15 bitcells and the 4 replica cells, each as its read-current path (the access
* device and the pull-down of its low node in series, bitline at VDD, the pull-down's gate on the high node at V_M),
* each device with its own mismatch; as cells with state, their flips in the uic supply ramp stopped 4-10 of 60
* samples at ss with 'timestep too small' at V_M, at every tolerance and ramp tried
XA1 VDD WL N1 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XP1 N1 VM VS 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XA2 VDD WL N2 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XP2 N2 VM VS 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XA3 VDD WL N3 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XP3 N3 VM VS 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XA4 VDD WL N4 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XP4 N4 VM VS 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XA5 VDD WL N5 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XP5 N5 VM VS 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XA6 VDD WL N6 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XP6 N6 VM VS 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XA7 VDD WL N7 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XP7 N7 VM VS 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XA8 VDD WL N8 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XP8 N8 VM VS 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XA9 VDD WL N9 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XP9 N9 VM VS 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XA10 VDD WL N10 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XP10 N10 VM VS 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XA11 VDD WL N11 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XP11 N11 VM VS 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XA12 VDD WL N12 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XP12 N12 VM VS 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XA13 VDD WL N13 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XP13 N13 VM VS 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XA14 VDD WL N14 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XP14 N14 VM VS 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XA15 VDD WL N15 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XP15 N15 VM VS 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XA16 VDD WL N16 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XP16 N16 VM VS 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XA17 VDD WL N17 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XP17 N17 VM VS 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XA18 VDD WL N18 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XP18 N18 VM VS 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XA19 VDD WL N19 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XP19 N19 VM VS 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
Vin QIN 0 PWL(0 0 {t0} 0 {t0+tr} {vdd})
Vinb QBIN QIN 0
.control
set wr_vecnames
tran 10n 3u 1u 10n uic
linearize v(qin) v(xc.qb) v(xc.q) v(vw) v(vwr) v(vm) v(vs)
let vwr = v(vwr)[0]
let vws = v(vw)[0]
let vmr = v(vm)[0]
let vsr = v(vs)[0]
echo vw_read = $&vwr
echo vw_svl_read = $&vws
echo vm_read = $&vmr
echo vs_read = $&vsr
wrdata read_curves.txt v(qin) v(xc.qb) v(xc.q)
.endc
.end
