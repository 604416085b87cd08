write_margin: static write margin (butterfly square) of one bitcell under write bias from the real SVLs
* V_M from the M-SVL in write mode (CM = 1, PDM = 1, ENR = 1, WSK = 1: the nSm followers at the write sink's
* current, the level the macro's write sees once V_M is in its band); the word line from one word-line
* driver (input low) on V_W from the W-SVL in write mode (PCW = 0: V_W = VDD). One bitline at 0, the other at VDD,
* both ways round from one instance: BL = 0 (writing Q from 1 to 0: write_bl0.txt), then BLB = 0 (write_blb0.txt).
* TRIM from {trim}; every control through a kit buffer. The cell is bitcell_ol (loop opened): each sweep of
* QIN = QBIN gives both half-cell curves of the same mismatch draw; meas.butterfly reads the two files.
* A transient, not a .dc, as in read_margin.sp (nodes of the SVLs that carry no current have no DC value): from
* nothing (uic), VDD ramps in 100 ns, the SVLs settle by 1 us, then QIN = QBIN ramps 0 -> VDD in 2 us
* (quasi-static) and only the ramp is written, on a 10 ns grid. vm_write: V_M at the ramp start.
.param code = {trim}
.param blsel = 0
.param t0 = 1u
.param tr = 2u
Vdd VDD 0 PWL(0 0 100n {vdd})
Xm CM PDM WSK T0 T1 T2 T3 ENR VM VDD 0 msvl
Xw PCW NCW NDW NDB T0 T1 T2 T3 VW VDD 0 wsvl
Xb_cm CM VDD VDD 0 sg13g2_buf_4
Xb_pdm PDM VDD VDD 0 sg13g2_buf_4
Xb_enr ENR VDD VDD 0 sg13g2_buf_4
* WSK = 1: the write sink and write base leg on, as in a write's CLK-high phase (V_M at its write level)
Xb_wsk WSK VDD VDD 0 sg13g2_buf_4
Xb_pcw PCW 0 VDD 0 sg13g2_buf_4
Xb_ncw NCW VDD VDD 0 sg13g2_buf_4
Xb_ndw NDW 0 VDD 0 sg13g2_buf_4
Xb_ndb NDB 0 VDD 0 sg13g2_buf_4
* trim bits: each buffer's input is VDD times the bit (0 or 1), so it follows the supply ramp
Es_t0 sT0 0 VDD 0 {floor(code/1)-2*floor(code/2)}
Es_t1 sT1 0 VDD 0 {floor(code/2)-2*floor(code/4)}
Es_t2 sT2 0 VDD 0 {floor(code/4)-2*floor(code/8)}
Es_t3 sT3 0 VDD 0 {floor(code/8)-2*floor(code/16)}
Xb_t0 T0 sT0 VDD 0 sg13g2_buf_4
Xb_t1 T1 sT1 VDD 0 sg13g2_buf_4
Xb_t2 T2 sT2 VDD 0 sg13g2_buf_4
Xb_t3 T3 sT3 VDD 0 sg13g2_buf_4
XPD WL 0 VW VW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XND WL 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* bitlines (the write driver's levels), following the supply: blsel = 0: BL = 0, BLB = VDD; blsel = 1: the reverse
Ebl BL 0 VDD 0 {blsel}
Eblb BLB 0 VDD 0 {1-blsel}
Xc BL BLB WL VM 0 VDD 0 QIN QBIN bitcell_ol
Vin QIN 0 PWL(0 0 {t0} 0 {t0+tr} {vdd})
Vinb QBIN QIN 0
.control
set wr_vecnames
tran 10n 3u 1u 10n uic
linearize v(qin) v(xc.qb) v(xc.q) v(vm)
let vm0 = v(vm)[0]
echo vm_write_bl0 = $&vm0
wrdata write_bl0.txt v(qin) v(xc.qb) v(xc.q)
alterparam blsel = 1
reset
tran 10n 3u 1u 10n uic
linearize v(qin) v(xc.qb) v(xc.q) v(vm)
let vm1 = v(vm)[0]
echo vm_write_blb0 = $&vm1
wrdata write_blb0.txt v(qin) v(xc.qb) v(xc.q)
.endc
.end
