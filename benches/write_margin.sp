write_margin: static write margin (butterfly square) of one bitcell under write bias from the real SVLs
* V_M from the M-SVL in write mode (CM = 1, PDM = 1, ENR = 1: the nSm followers, loaded by the cell itself, which
* is the largest V_M and the least margin; after the PDM pulse V_M starts lower); the word line from one word-line
* driver (input low) on V_W from the W-SVL in write mode (PCW = 0: V_W = VDD). One bitline at 0, the other at VDD,
* both ways round from one instance: BL = 0 (writing Q from 1 to 0: write_bl0.txt), then BLB = 0 (write_blb0.txt).
* TRIM from {trim}; every control through a kit buffer. The cell is bitcell_ol (loop opened): each .dc sweep of
* QIN = QBIN gives both half-cell curves of the same mismatch draw; meas.butterfly reads the two files.
.param code = {trim}
.param blsel = 0
Vdd VDD 0 {vdd}
Xm CM PDM T0 T1 T2 T3 ENR VM VDD 0 msvl
Xw PCW NCW NDW NDB T0 T1 T2 T3 VW VDD 0 wsvl
Xb_cm CM VDD VDD 0 sg13g2_buf_4
Xb_pdm PDM VDD VDD 0 sg13g2_buf_4
Xb_enr ENR VDD VDD 0 sg13g2_buf_4
Xb_pcw PCW 0 VDD 0 sg13g2_buf_4
Xb_ncw NCW VDD VDD 0 sg13g2_buf_4
Xb_ndw NDW 0 VDD 0 sg13g2_buf_4
Xb_ndb NDB 0 VDD 0 sg13g2_buf_4
Vs_t0 sT0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vs_t1 sT1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vs_t2 sT2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vs_t3 sT3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Xb_t0 T0 sT0 VDD 0 sg13g2_buf_4
Xb_t1 T1 sT1 VDD 0 sg13g2_buf_4
Xb_t2 T2 sT2 VDD 0 sg13g2_buf_4
Xb_t3 T3 sT3 VDD 0 sg13g2_buf_4
XPD WL 0 VW VW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XND WL 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* bitlines: blsel = 0: BL = 0, BLB = VDD; blsel = 1: BL = VDD, BLB = 0 (the write driver's levels)
Vbl BL 0 {vdd*blsel}
Vblb BLB 0 {vdd*(1-blsel)}
Xc BL BLB WL VM VDD 0 QIN QBIN bitcell_ol
Vin QIN 0 0
Vinb QBIN QIN 0
.control
set wr_vecnames
op
let vddv = v(vdd)
set vddv = $&vddv
print v(vw) v(vm)
dc vin 0 $vddv 0.005
wrdata write_bl0.txt v(qin) v(xc.qb) v(xc.q)
alterparam blsel = 1
reset
dc vin 0 $vddv 0.005
wrdata write_blb0.txt v(qin) v(xc.qb) v(xc.q)
.endc
.end
