wake: word lines and RWL through a hold and the wake edge (svlctl, pgate, iso, ctl, W-SVL, rowdec; word lines as loads)
* VDD ramps 0 -> vdd in 100 ns with EN = 0; CLK rises at 150 ns (the power-up clock: hold); 750 ns is the wake edge
* (EN = 1 from 735 ns), with CLK high for 40 ns (a clock slower than VPOK, which comes about 10 ns after the edge at
* ss: CLK is still high when the periphery's inputs open, review G2); 800 ns a read of word 0 (high 10 ns), 820 ns
* the end.
* The 600 ns hold lets VDDP fall to about 0 through the periphery's load (12 kohm, the periphery's ~0.1 mA at
* 50 MHz, estimate; tau 12 kohm x 7 pF ~ 86 ns), so the wake starts from a discharged VDDP.
* Pins through kit buffers from their own supply, into ctl through the isolation gates (iso) as in the macro;
* A and WE held at 0 (read of word 0 after the wake), D0..D15 at 1 (not captured: no write), so iso holds 16 inputs
* high and 5 low in hold; iso runs from its own source Viso: iso_hold_na is its current averaged over 600..740 ns
* (the pins see only iso's gates: their gate current comes from the bench buffers, not in it). Q0..Q15 (iso's clamps) carry 20 fF each.
* Loads (estimates): each WL and RWL 20 fF (34 access gates of 0.20/0.13 um, ~12 fF, and 46 um of wire, 7 fF);
* RBL 25 fF; PREB, WEN, SAE, QEN 110 fF; VDDP wire 45 fF. The array's cells are not here: a word line's bump is
* set by its driver against V_W and VDDP, not by the cells. Wires of the control nets (spice/wireload.spice), beside
* the blocks here that they reach: CLK 15 fF, WLEN 8.9, WRDY 7.5, WER 7.5, AR 3.0 each, VW 8.9, PCW, NDW, NDB 7.5,
* NCW 22.5, NCWB 13.4, PGB 4.5; the M-SVL's and L-SVL's nets with their gates too, as those blocks are not here
* (gates at 10 fF/um2 of the built blocks' gate area, build/*.spice): CM 40 fF (10.4 + 12.6, the earlier estimate
* kept), PDM 15.6 + 12.6, WSK 30 + 12.6, ENR 28 + 14.1.
* wl_wake_max_v: the largest of WL0..WL15 and RWL from the wake edge to the next edge (the wake cycle, 50 ns);
* wl_wake_high_max_v the same over the wake edge's 40 ns high phase alone.
.param code = {trim}
Vdd VDD 0 pwl(0 0 100n {vdd})
Vbuf VBUF 0 pwl(0 0 100n {vdd})
Vpg VPG 0 pwl(0 0 100n {vdd})

Xsvl CLK EN WER ENR CM PDM WSK PCW NCW NCWB NDW NDB PGB WRDY VDDP VDD 0 svlctl
Xpg PGB VDDP VPG 0 pgate
Rper VDDP 0 12k
Cvddp VDDP 0 45f
Xiso CLK A0 A1 A2 A3 D D D D D D D D D D D D D D D D WE EN NCW CLKI A0I A1I A2I A3I
+ DI0 DI1 DI2 DI3 DI4 DI5 DI6 DI7 DI8 DI9 DI10 DI11 DI12 DI13 DI14 DI15 WEI ENI
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VISO 0 iso
Viso VISO 0 pwl(0 0 100n {vdd})
Xctl CLKI A0I A1I A2I A3I DI0 DI1 DI2 DI3 DI4 DI5 DI6 DI7 DI8 DI9 DI10 DI11 DI12 DI13 DI14 DI15 WEI ENI ENR AR0 AR1 AR2 AR3
+ DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15 WER PREB WLEN WEN SAE QEN RBL WRDY VDDP VDD 0 ctl
Xw PCW NCW NDW NDB T0 T1 T2 T3 VW VDD 0 wsvl
Xrd AR0 AR1 AR2 AR3 WLEN NCWB VW WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDDP 0 rowdec

Vs_clk sCLK 0 pwl(0 0 150n 0 150.05n {vdd} 160n {vdd} 160.05n 0 750n 0 750.05n {vdd} 790n {vdd} 790.05n 0
+ 800n 0 800.05n {vdd} 810n {vdd} 810.05n 0)
Xb_clk CLK sCLK VBUF 0 sg13g2_buf_4
Vs_en sEN 0 pwl(0 0 735n 0 735.1n {vdd})
Xb_en EN sEN VBUF 0 sg13g2_buf_4
Vs_in sIN 0 0
Xb_a0 A0 sIN VBUF 0 sg13g2_buf_1
Xb_a1 A1 sIN VBUF 0 sg13g2_buf_1
Xb_a2 A2 sIN VBUF 0 sg13g2_buf_1
Xb_a3 A3 sIN VBUF 0 sg13g2_buf_1
Vs_d sD 0 pwl(0 0 100n {vdd})
Xb_d D sD VBUF 0 sg13g2_buf_4
Xb_we WE sIN VBUF 0 sg13g2_buf_1
Vs_t0 sT0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vs_t1 sT1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vs_t2 sT2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vs_t3 sT3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Xb_t0 T0 sT0 VBUF 0 sg13g2_buf_1
Xb_t1 T1 sT1 VBUF 0 sg13g2_buf_1
Xb_t2 T2 sT2 VBUF 0 sg13g2_buf_1
Xb_t3 T3 sT3 VBUF 0 sg13g2_buf_1

Cwl0 WL0 0 20f
Cwl1 WL1 0 20f
Cwl2 WL2 0 20f
Cwl3 WL3 0 20f
Cwl4 WL4 0 20f
Cwl5 WL5 0 20f
Cwl6 WL6 0 20f
Cwl7 WL7 0 20f
Cwl8 WL8 0 20f
Cwl9 WL9 0 20f
Cwl10 WL10 0 20f
Cwl11 WL11 0 20f
Cwl12 WL12 0 20f
Cwl13 WL13 0 20f
Cwl14 WL14 0 20f
Cwl15 WL15 0 20f
Crwl RWL 0 20f
Crbl RBL 0 25f
Cq0 Q0 0 20f
Cq1 Q1 0 20f
Cq2 Q2 0 20f
Cq3 Q3 0 20f
Cq4 Q4 0 20f
Cq5 Q5 0 20f
Cq6 Q6 0 20f
Cq7 Q7 0 20f
Cq8 Q8 0 20f
Cq9 Q9 0 20f
Cq10 Q10 0 20f
Cq11 Q11 0 20f
Cq12 Q12 0 20f
Cq13 Q13 0 20f
Cq14 Q14 0 20f
Cq15 Q15 0 20f
Cpreb PREB 0 110f
Cwen WEN 0 110f
Csae SAE 0 110f
Cqen QEN 0 110f
Ccm CM 0 40f
Cpdm PDM 0 28.2f
Cwsk WSK 0 42.6f
Cenr ENR 0 42.5f
Cclk CLK 0 15f
Cwlen WLEN 0 8.904f
Cwrdy WRDY 0 7.5f
Cwer WER 0 7.5f
Car0 AR0 0 3f
Car1 AR1 0 3f
Car2 AR2 0 3f
Car3 AR3 0 3f
Cvw VW 0 8.904f
Cpcw PCW 0 7.5f
Cndw NDW 0 7.5f
Cndb NDB 0 7.5f
Cncw NCW 0 22.5f
Cncwb NCWB 0 13.404f
Cpgb PGB 0 4.5f

* KLU: with the 40 ns high phase at the wake edge the default solver stopped at ss 23.2 ns after the wake edge
* ('timestep too small' at xsvl.xenr.ckb, at tmax 0.5 and 0.25 ns and at reltol 2e-4 alike); KLU ran through. The
* bench has no cells (the kit notes' KLU caution is about a memory transient); tt gave the same figures with and
* without it (docs/notes/access-real-hold.md)
* cshunt 1e-17 F (0.01 fF on every node): with the control nets' wire loads added (review F13) the ss run stopped
* in the supply ramp (90.2 ns, 'timestep too small' at xsvl.xenr.ckb); with cshunt it runs (wl_wake_max_v 1.92 mV),
* as it did with tmax 0.25 ns (1.97 mV, 45 % more time); tt with and without it: docs/notes/bench-conditions-macro.md
.option reltol=1e-4 method=gear klu cshunt=1e-17
.save i(Viso) v(Q0) v(VBUF) v(CLK) v(VDDP) v(VW) v(PCW) v(NCW) v(PGB) v(ENR) v(WRDY) v(WLEN) v(RWL) v(WL0) v(WL1) v(WL5) v(WL10) v(WL15)
+ v(WL2) v(WL3) v(WL4) v(WL6) v(WL7) v(WL8) v(WL9) v(WL11) v(WL12) v(WL13) v(WL14)
* svlctl's mode registers (ENR, ENP; no reset: the power-up clock defines them) start on a defined side, as in the
* whole-macro benches (scripts/gen_benches.py, seeds()): two identical latches left at their metastable point in
* the ramp resolve together at ss, where the transient stopped. tmax 0.5 ns: with 2 ns the transient stopped at ss
* 8 ns after the wake edge (at reltol 5e-4 and 1e-4 alike); with 0.5 ns it ran (12.5 mV, 767 CPU-s).
* uic: the transient starts from 0 V everywhere (every supply is 0 at t = 0) with the seeds, as the whole-macro
* benches do, in place of an operating point with the seeds held: at ss the same 12.43 mV in 61 CPU-s against
* 711 s of a loaded machine (docs/notes/reltol-latch-flip.md, CI time).
.ic v(xsvl.xenr.s)={vdd} v(xsvl.xenp.s)={vdd}
.tran 0.1n 820n 0 0.5n uic
.control
run
meas tran vsup find v(VBUF) at=700n
let hv = 0.5*vsup
meas tran vddp_at_wake find v(VDDP) at=750n
meas tran vw_at_wake find v(VW) at=750n
let wmax = 0
let whmax = 0
let k = 0
while k < 16
  meas tran wlm_$&k max v(WL$&k) from=750n to=800n
  meas tran wlh_$&k max v(WL$&k) from=750n to=790n
  if wlh_$&k > whmax
    let whmax = wlh_$&k
  end
  if wlm_$&k > wmax
    let wmax = wlm_$&k
  end
  let k = k + 1
end
meas tran rwlm max v(RWL) from=750n to=800n
meas tran rwlh max v(RWL) from=750n to=790n
if rwlh > whmax
  let whmax = rwlh
end
let wl_wake_high_max_v = whmax
let wl_only_max_v = wmax
if rwlm > wmax
  let wmax = rwlm
end
let wl_wake_max_v = wmax
let rwl_wake_max_v = rwlm
meas tran t_vddp90_s trig v(CLK) val=hv rise=1 td=749n targ v(VDDP) val=0.9*vsup rise=1 td=749n
* V_W rises to its read level at a wake (idle is the read mode): t_vw90_ns is CLK to 90 % of V_W at the next edge
meas tran vw_next_edge find v(VW) at=800n
meas tran t_vw90_s trig v(CLK) val=hv rise=1 td=749n targ v(VW) val=0.9*vw_next_edge rise=1 td=749n
meas tran vddp_next_edge find v(VDDP) at=800n
meas tran iso_avg avg i(Viso) from=600n to=740n
let iso_hold_na = -iso_avg*1e9
meas tran q0_hold_max max v(Q0) from=200n to=750n
meas tran wrdy_wake_max max v(WRDY) from=750n to=800n
* the read of word 0 at the next edge: its word line reaches 90 % of V_W
meas tran vw_read find v(VW) at=804n
meas tran t_wl0_s trig v(CLK) val=hv rise=1 td=799n targ v(WL0) val=0.9*vw_read rise=1 td=799n
let t_vddp90_ns = t_vddp90_s*1e9
let t_vw90_ns = t_vw90_s*1e9
let t_wl0_read_ns = t_wl0_s*1e9
meas tran t_ncw_s trig v(CLK) val=hv rise=1 td=749n targ v(NCW) val=hv rise=1 td=749n
let t_vpok_ns = t_ncw_s*1e9
print iso_hold_na q0_hold_max t_vpok_ns vddp_at_wake vw_at_wake wl_only_max_v rwl_wake_max_v t_vddp90_ns t_vw90_ns vw_next_edge vddp_next_edge wrdy_wake_max t_wl0_read_ns
print wl_wake_high_max_v
print wl_wake_max_v
.endc
.end
