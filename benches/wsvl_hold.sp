wsvl_hold: W-SVL supply current in hold, from a transient after settling (run at ff, 85 C, 1.32 V)
* Controls as svlctl gives them, through kit buffers: read mode until 10 ns (PCW = 1, NCW = 1, NDB = 1); hold entry
* at 10 ns: NCW = 0 (hold switch and followers off, the clamp on: V_W held at 0), a 0.4 ns NDW pulse, NDB = VPOK falls
* (the bias off in hold).
* TRIM from {trim} (static). The word-line drivers are left out: with V_W at 0 they draw nothing from VDD.
* i_wsvl_hold_na: the W-SVL's current from VDD (the buffers have their own supply), averaged over 1.8 .. 2.0 us.
.param code = {trim}
Vdd VDD 0 {vdd}
Vddb VDDB 0 {vdd}
Xw PCW NCW NDW NDB T0 T1 T2 T3 VW VDD 0 wsvl
Xb_pcw PCW VDDB VDDB 0 sg13g2_buf_4
Vs_ncw sNCW 0 PWL(0 {vdd} 10n {vdd} 10.1n 0)
Xb_ncw NCW sNCW VDDB 0 sg13g2_buf_4
Vs_ndw sNDW 0 PWL(0 0 10.2n 0 10.25n {vdd} 10.6n {vdd} 10.65n 0)
Xb_ndw NDW sNDW VDDB 0 sg13g2_buf_4
Vs_ndb sNDB 0 PWL(0 {vdd} 10n {vdd} 10.1n 0)
Xb_ndb NDB sNDB VDDB 0 sg13g2_buf_4
Vs_t0 sT0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vs_t1 sT1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vs_t2 sT2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vs_t3 sT3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Xb_t0 T0 sT0 VDDB 0 sg13g2_buf_4
Xb_t1 T1 sT1 VDDB 0 sg13g2_buf_4
Xb_t2 T2 sT2 VDDB 0 sg13g2_buf_4
Xb_t3 T3 sT3 VDDB 0 sg13g2_buf_4
.option method=gear
.save i(vdd) v(vw)
.control
tran 0.1n 2u 0 2n
let ina = -i(vdd)*1e9
meas tran i_wsvl_hold_na avg ina from=1.8u to=2u
let vwmv = v(vw)*1000
meas tran vw_hold_mv avg vwmv from=1.8u to=2u
.endc
.end
