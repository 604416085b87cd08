column_rw: one column with 16 bitcells: write 0, read it, write 1, read it
* Cell 0 is accessed; cells 1..15 hold alternating data (preloaded with .ic) with their word lines at 0.
* Each bitline carries 20 fF of wire on top of the 16 cells' own junctions (conservative: the 20 fF estimate
* already includes the cells).
* PREB, WEN, SAE, QEN come from kit buffers (sg13g2_buf_4) each loaded with 100 fF (15 more columns and wire),
* D from a sg13g2_buf_1 (one DR register a column). Word line: an inverter of the rowdec's driver size
* (pMOS 1.6/0.13 on V_W, nMOS 0.4/0.13) into 10 fF of word line. Bench sources stand in for the SVLs:
* V_W = VDD in write and VDD - 0.28 V in read; V_M = VDD - 0.2 V in write and VDD in read.
* SAE rises 1.5 ns after the word line starts to rise (the access budget allows 2.5 ns of bitline split);
* the word line falls as SAE rises (ctl ends WLEN with SAE); QEN follows SAE through one more buffer.
* Prints q_after_w0r (Q after the read of a 0, expect 0), q_after_w1r (expect VDD), the cell's node Q after each
* write (cell_after_w0, cell_after_w1), the bitline split at SAE, and sae_to_q_ns for each read (SAE 50 % to Q 50 %), and rw_ok (1 if both right).

.param vnw = 0.28
.param vnm = 0.2
.option reltol=1e-4 method=gear

Vdd VDD 0 {vdd}
Vddp VDDP 0 {vdd}
Vddb VDDB 0 {vdd}

* SVL stand-ins: write cycles 2-6 ns and 22-26 ns, read cycles 12-16 ns and 32-36 ns
Vvw VW 0 PWL(0 {vdd} 10n {vdd} 10.5n {vdd-vnw} 20n {vdd-vnw} 20.5n {vdd} 30n {vdd} 30.5n {vdd-vnw})
Vvm VM 0 PWL(0 {vdd} 1n {vdd} 1.5n {vdd-vnm} 8n {vdd-vnm} 8.5n {vdd} 21n {vdd} 21.5n {vdd-vnm} 28n {vdd-vnm}
+ 28.5n {vdd})

* controls (sources feed kit buffers; the buffers give the edges)
* PREB: precharge off 2-6.3 ns, 12-16.8 ns, 22-26.3 ns, 32-36.8 ns
Vs_preb sPREB 0 PWL(0 0 2n 0 2.05n {vdd} 6.3n {vdd} 6.35n 0 12n 0 12.05n {vdd} 16.8n {vdd} 16.85n 0
+ 22n 0 22.05n {vdd} 26.3n {vdd} 26.35n 0 32n 0 32.05n {vdd} 36.8n {vdd} 36.85n 0)
Xb_preb PREB sPREB VDDB 0 sg13g2_buf_4
Cl_preb PREB 0 100f
* WEN: 2.1-6 ns, 22.1-26 ns
Vs_wen sWEN 0 PWL(0 0 2.1n 0 2.15n {vdd} 6n {vdd} 6.05n 0 22.1n 0 22.15n {vdd} 26n {vdd} 26.05n 0)
Xb_wen WEN sWEN VDDB 0 sg13g2_buf_4
Cl_wen WEN 0 100f
* D: 0 for the first write, 1 from 20 ns
Vs_d sD 0 PWL(0 0 20n 0 20.05n {vdd})
Xb_d D sD VDDB 0 sg13g2_buf_1
* word line of cell 0: high 2.2-5.8 ns (write), 12.2 ns to SAE (read), 22.2-25.8 ns, 32.2 ns to SAE
Vs_wlb sWLB 0 PWL(0 {vdd} 2.2n {vdd} 2.25n 0 5.8n 0 5.85n {vdd} 12.2n {vdd} 12.25n 0 13.7n 0 13.75n {vdd}
+ 22.2n {vdd} 22.25n 0 25.8n 0 25.85n {vdd} 32.2n {vdd} 32.25n 0 33.7n 0 33.75n {vdd})
Xb_wlb WLB sWLB VDDB 0 sg13g2_buf_1
XMwp WL0 WLB VW VW sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
XMwn WL0 WLB 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
Cwl WL0 0 10f
* SAE: 13.7-16.5 ns and 33.7-36.5 ns; QEN one buffer later
Vs_sae sSAE 0 PWL(0 0 13.7n 0 13.75n {vdd} 16.5n {vdd} 16.55n 0 33.7n 0 33.75n {vdd} 36.5n {vdd} 36.55n 0)
Xb_sae SAE sSAE VDDB 0 sg13g2_buf_4
Cl_sae SAE 0 100f
Xb_qen QEN SAE VDDB 0 sg13g2_buf_4
Cl_qen QEN 0 100f

Xcol BL BLB PREB WEN D SAE QEN Q VDDP 0 VDD column
Cbl BL 0 20f
Cblb BLB 0 20f
* Q load: a kit flip-flop's D input and 20 fF of wire
Cq Q 0 20f
Vs_ck sCK 0 0
Xff FQ sCK Q VDDB VDDB 0 sg13g2_dfrbpq_1

* the column's 16 cells
Xc0 BL BLB WL0 VM 0 VDD 0 bitcell
Xc1 BL BLB 0 VM 0 VDD 0 bitcell
Xc2 BL BLB 0 VM 0 VDD 0 bitcell
Xc3 BL BLB 0 VM 0 VDD 0 bitcell
Xc4 BL BLB 0 VM 0 VDD 0 bitcell
Xc5 BL BLB 0 VM 0 VDD 0 bitcell
Xc6 BL BLB 0 VM 0 VDD 0 bitcell
Xc7 BL BLB 0 VM 0 VDD 0 bitcell
Xc8 BL BLB 0 VM 0 VDD 0 bitcell
Xc9 BL BLB 0 VM 0 VDD 0 bitcell
Xc10 BL BLB 0 VM 0 VDD 0 bitcell
Xc11 BL BLB 0 VM 0 VDD 0 bitcell
Xc12 BL BLB 0 VM 0 VDD 0 bitcell
Xc13 BL BLB 0 VM 0 VDD 0 bitcell
Xc14 BL BLB 0 VM 0 VDD 0 bitcell
Xc15 BL BLB 0 VM 0 VDD 0 bitcell
* preload: cell 0 holds 1 (so the first write flips it), the others alternate; Q latch holds 1 (the first read
* must pull it to 0)
.ic v(xc0.q)={vdd} v(xc0.qb)=0
.ic v(xc1.q)=0 v(xc1.qb)={vdd} v(xc2.q)={vdd} v(xc2.qb)=0 v(xc3.q)=0 v(xc3.qb)={vdd}
.ic v(xc4.q)={vdd} v(xc4.qb)=0 v(xc5.q)=0 v(xc5.qb)={vdd} v(xc6.q)={vdd} v(xc6.qb)=0
.ic v(xc7.q)=0 v(xc7.qb)={vdd} v(xc8.q)={vdd} v(xc8.qb)=0 v(xc9.q)=0 v(xc9.qb)={vdd}
.ic v(xc10.q)={vdd} v(xc10.qb)=0 v(xc11.q)=0 v(xc11.qb)={vdd} v(xc12.q)={vdd} v(xc12.qb)=0
.ic v(xc13.q)=0 v(xc13.qb)={vdd} v(xc14.q)={vdd} v(xc14.qb)=0 v(xc15.q)=0 v(xc15.qb)={vdd}
.ic v(Q)={vdd} v(xcol.qk)=0

.save v(BL) v(BLB) v(Q) v(SAE) v(WL0) v(xc0.q) v(xc0.qb) v(VDDP)

.control
tran 5p 40n
let vh = v(vddp)[0] / 2
meas tran m_cell_w0 find v(xc0.q) at=9n
meas tran m_cell_w1 find v(xc0.q) at=29n
meas tran m_bl_r0 find v(bl) at=13.7n
meas tran m_blb_r0 find v(blb) at=13.7n
meas tran m_bl_r1 find v(bl) at=33.7n
meas tran m_blb_r1 find v(blb) at=33.7n
meas tran m_q_r0 find v(q) at=19n
meas tran m_q_r1 find v(q) at=39n
meas tran m_sq_r0 trig v(sae) val=vh rise=1 targ v(q) val=vh fall=1
meas tran m_sq_r1 trig v(sae) val=vh rise=2 targ v(q) val=vh rise=1
let s0 = 1000 * (m_blb_r0 - m_bl_r0)
let s1 = 1000 * (m_bl_r1 - m_blb_r1)
let t0 = m_sq_r0 * 1e9
let t1 = m_sq_r1 * 1e9
let tmax = t0
if t1 > t0
  let tmax = t1
end
echo "bl_split_r0_mv = $&s0"
echo "bl_split_r1_mv = $&s1"
echo "sae_to_q_r0_ns = $&t0"
echo "sae_to_q_r1_ns = $&t1"
echo "sae_to_q_ns = $&tmax"
echo "q_after_w0r = $&m_q_r0"
echo "q_after_w1r = $&m_q_r1"
echo "cell_after_w0 = $&m_cell_w0"
echo "cell_after_w1 = $&m_cell_w1"
let rwok = 1
if m_q_r0 > 0.1 * vh
  let rwok = 0
end
if m_q_r1 < 1.9 * vh
  let rwok = 0
end
if m_cell_w0 > 0.1 * vh
  let rwok = 0
end
if m_cell_w1 < 1.9 * vh
  let rwok = 0
end
echo "rw_ok = $&rwok"
.endc
.end
