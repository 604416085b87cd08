read_margin: static read margin (butterfly square) of one bitcell under read bias from the real SVLs
* V_M from the M-SVL in read mode (CM = 0: pSm on); the word line from one word-line driver (pMOS 0.6u, nMOS
* 0.3u, its input low) on V_W from the W-SVL in read mode (PCW = 1, NCW = 1, NDW = 0, NDB = 1: the followers at
* the bleed current); BL = BLB = VDD. TRIM from {trim}, every control through a kit buffer.
* The cell is bitcell_ol (the bitcell with its loop opened, scripts/open_loop.py): one .dc sweep of QIN = QBIN
* from 0 to VDD gives both half-cell curves of the same mismatch draw; meas.butterfly reads read_curves.txt.
* The levels are the DC ones: V_W at its settled read level, the highest it reaches (least margin; right after the
* NDW pulse it is lower, see vw_level).
.param code = {trim}
Vdd VDD 0 {vdd}
Xm CM PDM T0 T1 T2 T3 ENR VM VDD 0 msvl
Xw PCW NCW NDW NDB T0 T1 T2 T3 VW VDD 0 wsvl
Xb_cm CM 0 VDD 0 sg13g2_buf_4
Xb_pdm PDM VDD VDD 0 sg13g2_buf_4
Xb_enr ENR VDD VDD 0 sg13g2_buf_4
Xb_pcw PCW VDD VDD 0 sg13g2_buf_4
Xb_ncw NCW VDD VDD 0 sg13g2_buf_4
Xb_ndw NDW 0 VDD 0 sg13g2_buf_4
Xb_ndb NDB VDD VDD 0 sg13g2_buf_4
Vs_t0 sT0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vs_t1 sT1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vs_t2 sT2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vs_t3 sT3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Xb_t0 T0 sT0 VDD 0 sg13g2_buf_4
Xb_t1 T1 sT1 VDD 0 sg13g2_buf_4
Xb_t2 T2 sT2 VDD 0 sg13g2_buf_4
Xb_t3 T3 sT3 VDD 0 sg13g2_buf_4
* word-line driver of the selected row (as the row decoder's), input low
XPD WL 0 VW VW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XND WL 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xc VDD VDD WL VM VDD 0 QIN QBIN bitcell_ol
Vin QIN 0 0
Vinb QBIN QIN 0
.control
set wr_vecnames
op
let vddv = v(vdd)
set vddv = $&vddv
print v(vw) v(vm)
dc vin 0 $vddv 0.005
wrdata read_curves.txt v(qin) v(xc.qb) v(xc.q)
.endc
.end
