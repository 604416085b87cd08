aon_hold: hold current of the always-on control (svlctl, iso) with their real loads (run at ff, 85 C, 1.32 V)
* svlctl and iso each on their own supply source; what they drive is real: pgate (PGB), the W-SVL (PCW, NCW, NDW,
* NDB), the M-SVL and the L-SVL (CM, PDM, WSK, ENR), rowdec's WL/RWL clamps (NCWB), iso's gates and clamps (NCW). Each block that is not measured has
* its own supply source, so that a gate current that svlctl drives into a load is counted in svlctl's source (the
* bleed gate on NDB was 23 nA of the 38.2 nA that the whole macro's hold bench gave svlctl).
* The rest of the macro, as loads: V_M with the array's hold leakage as a resistor to V_S (81.5 nA at V_M 0.625 V,
* V_S 0.10 V: the whole macro at ff), V_M 456 fF; VDDP with the gated periphery as a resistor that leaves VDDP at
* the whole macro's 23 mV in hold (pgate's 9.9 nA); WER and WRDY: ctl on VDDP (WER held low through 10 Mohm, WRDY
* loads 10 fF); NCWB: rowdec's 17 word-line clamps; word lines: their drivers are off with V_W at 0, left out.
* Pins: CLK and EN each through a kit buffer; the 21 address, data and WE inputs through one shared kit buffer (all
* low, static in the windows). Sequence: VDD ramps in 50 ns with EN = 0, one CLK edge at 100 ns (hold), then inputs low (CLK, EN, A, D, WE) and
* TRIM at {trim}. Figures: the current of each supply averaged over two consecutive windows (1.5-2.0 us, 2.0-2.5 us).
*  svlctl_hold_na, iso_hold_na, aon_hold_na (their sum): the second window; aon_settle_pct: the windows' difference;
*  vddp_v: VDDP in hold (the whole macro: 23 mV).
.param code = {trim}
Vdd VDD 0 PWL(0 0 50n {vdd})
Vsv VSV 0 PWL(0 0 50n {vdd})
Vis VIS 0 PWL(0 0 50n {vdd})
* pins as in the macro's benches: a 0.1 ns source edge through a kit buffer (sg13g2_buf_2) on the bench's own supply
Vddb VDDB 0 PWL(0 0 50n {vdd})
Vs_CLK sCLK 0 PWL(0 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0)
Xb_CLK CLK sCLK VDDB 0 sg13g2_buf_2
Vs_EN sEN 0 0
Xb_EN EN sEN VDDB 0 sg13g2_buf_2
Vs_LO sLO 0 0
Xb_LO LO sLO VDDB 0 sg13g2_buf_2
Vt0 T0 0 PWL(0 0 50n {vdd*(floor(code/1)-2*floor(code/2))})
Vt1 T1 0 PWL(0 0 50n {vdd*(floor(code/2)-2*floor(code/4))})
Vt2 T2 0 PWL(0 0 50n {vdd*(floor(code/4)-2*floor(code/8))})
Vt3 T3 0 PWL(0 0 50n {vdd*(floor(code/8)-2*floor(code/16))})
Xsv CLK EN WER ENR CM PDM WSK PCW NCW NCWB NDW NDB PGB WRDY VDDP VSV 0 svlctl
Xis CLK LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO EN NCW CLKI AI0 AI1 AI2 AI3 DI0 DI1 DI2 DI3
+ DI4 DI5 DI6 DI7 DI8 DI9 DI10 DI11 DI12 DI13 DI14 DI15 WEI ENI Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VIS 0 iso
Xpg PGB VDDP VDD 0 pgate
Xw PCW NCW NDW NDB T0 T1 T2 T3 VW VDD 0 wsvl
Xm CM PDM WSK T0 T1 T2 T3 ENR VM VDD 0 msvl
Xl ENR VS VDD 0 lsvl
Cvm VM 0 456f
Rarr VM VS 6.4meg
Cvs VS 0 456f
Cvw VW 0 20f
Rper VDDP 0 2.3meg
* bench only: VDDP's decoupling (~7 pF) holds the ramp's charge for tens of us through 2.3 Mohm, so a bench switch
* discharges it from 110 to 300 ns (the macro's hold bench runs 8 us for it)
Sdis VDDP 0 DIS 0 swdis
Vdis DIS 0 PWL(0 0 110n 0 111n 1 300n 1 301n 0)
.model swdis sw vt=0.5 vh=0.1 ron=1k roff=1e15
Rwer WER 0 10meg
Cwrdy WRDY 0 10f
* NCWB: the gates of rowdec's 17 WL/RWL clamps (kit nMOS 0.15/0.13, source and drain at 0 in hold: their gate
* tunnelling is svlctl's current) and 20 fF of wire
Cncwb NCWB 0 20f
Xcl0 0 NCWB 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xcl1 0 NCWB 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xcl2 0 NCWB 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xcl3 0 NCWB 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xcl4 0 NCWB 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xcl5 0 NCWB 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xcl6 0 NCWB 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xcl7 0 NCWB 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xcl8 0 NCWB 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xcl9 0 NCWB 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xcl10 0 NCWB 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xcl11 0 NCWB 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xcl12 0 NCWB 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xcl13 0 NCWB 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xcl14 0 NCWB 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xcl15 0 NCWB 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xcl16 0 NCWB 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Cq Q0 0 20f
.option reltol=1e-4 method=gear
.save i(Vsv) i(Vis) v(VM) v(VS) v(VW) v(VDDP) v(ENR) v(NCW)
.control
tran 1n 2500n 0 5n uic
meas tran isv1 avg i(Vsv) from=1500n to=2000n
meas tran isv2 avg i(Vsv) from=2000n to=2500n
meas tran iis1 avg i(Vis) from=1500n to=2000n
meas tran iis2 avg i(Vis) from=2000n to=2500n
meas tran vddp_v find v(VDDP) at=2500n
meas tran vm_v find v(VM) at=2500n
meas tran vs_v find v(VS) at=2500n
meas tran enr_v find v(ENR) at=2500n
let svlctl_hold_na = -isv2*1e9
let iso_hold_na = -iis2*1e9
let aon_hold_na = svlctl_hold_na + iso_hold_na
let aon1 = -(isv1 + iis1)*1e9
let aon_settle_pct = 100*abs(aon_hold_na - aon1)/aon_hold_na
print svlctl_hold_na iso_hold_na aon_hold_na aon_settle_pct vddp_v
.endc
.end
