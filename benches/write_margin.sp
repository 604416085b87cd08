write_margin: static write margin (butterfly square) of one bitcell under write bias from the real SVLs
* V_M from the M-SVL in write mode (CM = 1, PDM = 1, ENR = 1, WSK = 1: the nSm followers at the write sink's
* current) loaded by the array's leakage in write, raised by dvm (below); the word line from one word-line driver
* (the row decoder's, input low) on V_W from the W-SVL in write mode (PCW = 0: V_W = VDD) lowered by dwl (below).
* One bitline at 0, the other at VDD, both ways round from one instance: BL = 0 (writing Q from 1 to 0:
* write_bl0.txt), then BLB = 0 (write_blb0.txt). TRIM from {trim}; every control through a kit buffer. The cell is
* bitcell_ol (loop opened): each sweep of QIN = QBIN gives both half-cell curves of the same mismatch draw;
* meas.butterfly reads the two files.
* The levels are the macro's at the write's word-line rise (review F13; the table in docs/design.md, "Block benches
* at the macro's levels"):
* - V_M: the M-SVL's settled write level with the array's leakage in write as its load (256 cells' leaking devices
*   as kit MOS with m = 256, as in benches/svl_levels.sp: the same static level as its vm_w_trim), plus dvm. In the
*   macro the word line rises while V_M is still settling (svl_levels, extracted array, code 8, `signoff sim
*   signoff/sram16x16.toml svl_levels --corner C -j 1`: vm_at_wl against vm_w_trim): ss 0.6190 V against 0.6028
*   (+16.3 mV), sf -1.6, tt -12.3, fs -24.0, ff -29.2 mV (the access bench's writes at ss: 0.611 and 0.608 V). A
*   higher V_M is the harder write, so dvm = 20 mV, the largest excess rounded up, at every corner: harsher than
*   the macro by 4 mV at ss and 22-49 mV elsewhere, never kinder (the deck cannot tell the corners apart).
* - The word line: WRDY lets WLEN rise once V_W is near VDD; V_W at WRDY sits 6.9 (ss) to 22.8 mV (ff) under VDD
*   (svl_levels vw_at_wrdy_gap_mv) and rises on to VDD while the word line is high. A lower word line is the harder
*   write, so dwl = 25 mV under V_W, the largest gap rounded up, at every corner.
* - V_S = 0: in the macro V_S stays under 6 mV in a write (access bench: ss 0.2 mV, ff 5.4), and a higher V_S only
*   weakens the pull-down that holds the node being pulled up, which eases the write.
* A transient, not a .dc, as in read_margin.sp (nodes of the SVLs that carry no current have no DC value): from
* nothing (uic), VDD ramps in 100 ns, the SVLs settle by 1 us, then QIN = QBIN ramps 0 -> VDD in 2 us
* (quasi-static) and only the ramp is written, on a 10 ns grid. Printed at the ramp start: vm_write_bl0 and
* vm_write_blb0 (the cell's V_M, the M-SVL's level + dvm), vm_svl_write (the M-SVL's own level), wl_write (the word line).
.param code = {trim}
.param dvm = 0.02
.param dwl = 0.025
.param blsel = 0
.param t0 = 1u
.param tr = 2u
Vdd VDD 0 PWL(0 0 100n {vdd})
Xm CM PDM WSK T0 T1 T2 T3 ENR VMS VDD 0 msvl
* the array's leakage in write on the M-SVL (as benches/svl_levels.sp): 256 cells, each with its high node at V_M
* and its low node at 0, bitlines at VDD, word lines at 0, V_S = 0 (the replica column left out)
XLA2 VMS 0 0 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=256
XLA3 0 VMS VMS VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=256
XLA5 VDD 0 VMS 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=256
* the cell's V_M: the M-SVL's level + dvm (header)
Vdvm VM VMS {dvm}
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
* word-line driver (the row decoder's XMWL*DP / XMWL*DN), input low, on V_W - dwl (header)
Vdwl VW VWL {dwl}
XPD WL 0 VWL VWL sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
XND WL 0 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
* bitlines (the write driver's levels), following the supply: blsel = 0: BL = 0, BLB = VDD; blsel = 1: the reverse
Ebl BL 0 VDD 0 {blsel}
Eblb BLB 0 VDD 0 {1-blsel}
Xc BL BLB WL VM 0 VDD 0 QIN QBIN bitcell_ol
Vin QIN 0 PWL(0 0 {t0} 0 {t0+tr} {vdd})
Vinb QBIN QIN 0
.control
set wr_vecnames
tran 10n 3u 1u 10n uic
linearize v(qin) v(xc.qb) v(xc.q) v(vm) v(vms) v(wl)
let vm0 = v(vm)[0]
let vms0 = v(vms)[0]
let wl0 = v(wl)[0]
echo vm_write_bl0 = $&vm0
echo vm_svl_write = $&vms0
echo wl_write = $&wl0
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
