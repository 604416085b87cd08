read_margin: static read margin (butterfly square) of one bitcell under read bias from the real SVLs
* V_M from the M-SVL in read mode (CM = 0: pSm on); the word line from one word-line driver (pMOS 0.6u, nMOS
* 0.3u, its input low) on V_W from the W-SVL in read mode (PCW = 1, NCW = 1, NDW = 0, NDB = 1: the followers at
* the bleed current); BL = BLB = VDD. TRIM from {trim}, every control through a kit buffer.
* The cell is bitcell_ol (the bitcell with its loop opened, scripts/open_loop.py): one sweep of QIN = QBIN from 0 to
* VDD gives both half-cell curves of the same mismatch draw; meas.butterfly reads read_curves.txt.
* Why a transient and not a .dc: in read mode (V_M = VDD) the M-SVL's hold leg (two diodes in series from VDD to
* V_M) carries no current and its midpoint has no DC value (held by sub-pA leakage, gmin level at ss/-20 C), so
* a .dc sweep lets it jump and may not converge (a sample at ss, 1.08 V failed so). A transient keeps that node's
* charge, as the circuit does. It starts from nothing (uic, no operating point to find): VDD ramps in 100 ns and
* the SVLs reach their read levels by 1 us (the slowest, V_W on C_W = 1 pF at the 1 uA bleed, settles with a
* time constant of about 40 ns); then QIN = QBIN ramps 0 -> VDD in 2 us, quasi-static (the node currents this
* ramp costs are a few nA against the uA the half-cells carry), and only the ramp is written, on a 10 ns grid.
* The levels are the settled ones (V_W at its DC read level). Right after the NDW pulse V_W differs (vw_level): at
* fs it is lower (more margin), at ss it is 56 mV higher at code 8 for some 100 ns, which costs about 26 mV of
* read margin (docs/notes/wsvl-read-level.md). vw_read / vm_read: the levels at the ramp start.
.param code = {trim}
.param t0 = 1u
.param tr = 2u
Vdd VDD 0 PWL(0 0 100n {vdd})
Xm CM PDM 0 T0 T1 T2 T3 ENR VM VDD 0 msvl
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
* word-line driver of the selected row (as the row decoder's), input low
XPD WL 0 VW VW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XND WL 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xc VDD VDD WL VM 0 VDD 0 QIN QBIN bitcell_ol
Vin QIN 0 PWL(0 0 {t0} 0 {t0+tr} {vdd})
Vinb QBIN QIN 0
.control
set wr_vecnames
tran 10n 3u 1u 10n uic
linearize v(qin) v(xc.qb) v(xc.q) v(vw) v(vm)
let vwr = v(vw)[0]
let vmr = v(vm)[0]
echo vw_read = $&vwr
echo vm_read = $&vmr
wrdata read_curves.txt v(qin) v(xc.qb) v(xc.q)
.endc
.end
