vw_level: W-SVL output V_W after a write's restore, at a word-line edge and 10 us later (run at ss and fs)
* The W-SVL with its bias and the load it feeds: 16 word-line drivers and the replica's, each an inverter
* (pMOS 0.6u/0.13u, body on V_W; nMOS 0.3u/0.13u) with 10 fF of word line. Its controls come through kit buffers,
* timed as svlctl gives them (revision 2): the bias on throughout (NDB = VPOK, access mode); a write (PCW = 0) until
* 10 ns; at 10 ns PCW = 1 and a 0.8 ns NDW pulse (svlctl's at ss); at 14 ns the driver of WL0 turns on and stays on.
* (The SVL bench, benches/svl_levels.sp, has the same restore driven by svlctl itself.)
* vw_pre: V_W just before the edge; vw_edge: its least value in the 3 ns after the edge; droop_mv their difference;
* vw_10us: V_W 10 us into the read mode (WL0 still high); vnw_10us_mv = VDD - vw_10us.
* Then a write entry at 10.011 us (PCW falls): wr_gap*_mv = VDD - V_W 0.5, 1, 2 ns after, t_restore20_ns
* the time from PCW's fall until V_W is within 20 mV of VDD (pSw restoring C_W from the read level).
.param code = {trim}
Vdd VDD 0 {vdd}
Xw PCW NCW NDW NDB T0 T1 T2 T3 VW VDD 0 wsvl
Vs_pcw sPCW 0 PWL(0 0 10n 0 10.1n {vdd} 10.011u {vdd} 10.0111u 0)
Xb_pcw PCW sPCW VDD 0 sg13g2_buf_4
Vs_ncw sNCW 0 {vdd}
Xb_ncw NCW sNCW VDD 0 sg13g2_buf_4
Vs_ndw sNDW 0 PWL(0 0 10.1n 0 10.15n {vdd} 10.9n {vdd} 10.95n 0)
Xb_ndw NDW sNDW VDD 0 sg13g2_buf_4
Vs_ndb sNDB 0 {vdd}
Xb_ndb NDB sNDB VDD 0 sg13g2_buf_4
Vs_t0 sT0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vs_t1 sT1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vs_t2 sT2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vs_t3 sT3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Xb_t0 T0 sT0 VDD 0 sg13g2_buf_4
Xb_t1 T1 sT1 VDD 0 sg13g2_buf_4
Xb_t2 T2 sT2 VDD 0 sg13g2_buf_4
Xb_t3 T3 sT3 VDD 0 sg13g2_buf_4
* word-line drivers: WL0 switches, the other 16 stay off (inputs high)
Vs_in0 sIN0 0 PWL(0 {vdd} 14n {vdd} 14.1n 0)
Xb_in0 IN0 sIN0 VDD 0 sg13g2_buf_4
XP0 WL0 IN0 VW VW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XN0 WL0 IN0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
C0 WL0 0 10f
Xb_off INOFF VDD VDD 0 sg13g2_buf_4
XP1 WL1 INOFF VW VW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XN1 WL1 INOFF 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
C1 WL1 0 10f
XP2 WL2 INOFF VW VW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XN2 WL2 INOFF 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
C2 WL2 0 10f
XP3 WL3 INOFF VW VW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XN3 WL3 INOFF 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
C3 WL3 0 10f
XP4 WL4 INOFF VW VW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XN4 WL4 INOFF 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
C4 WL4 0 10f
XP5 WL5 INOFF VW VW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XN5 WL5 INOFF 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
C5 WL5 0 10f
XP6 WL6 INOFF VW VW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XN6 WL6 INOFF 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
C6 WL6 0 10f
XP7 WL7 INOFF VW VW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XN7 WL7 INOFF 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
C7 WL7 0 10f
XP8 WL8 INOFF VW VW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XN8 WL8 INOFF 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
C8 WL8 0 10f
XP9 WL9 INOFF VW VW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XN9 WL9 INOFF 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
C9 WL9 0 10f
XP10 WL10 INOFF VW VW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XN10 WL10 INOFF 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
C10 WL10 0 10f
XP11 WL11 INOFF VW VW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XN11 WL11 INOFF 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
C11 WL11 0 10f
XP12 WL12 INOFF VW VW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XN12 WL12 INOFF 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
C12 WL12 0 10f
XP13 WL13 INOFF VW VW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XN13 WL13 INOFF 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
C13 WL13 0 10f
XP14 WL14 INOFF VW VW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XN14 WL14 INOFF 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
C14 WL14 0 10f
XP15 WL15 INOFF VW VW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XN15 WL15 INOFF 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
C15 WL15 0 10f
XPR RWL INOFF VW VW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XNR RWL INOFF 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
CR RWL 0 10f
.option method=gear
.save v(vw) v(wl0) v(vdd)
.control
tran 0.01n 30n
meas tran vw_pre find v(vw) at=13.9n
meas tran vw_edge min v(vw) from=14n to=17n
let droop_mv = (vw_pre - vw_edge)*1000
print droop_mv
meas tran vw_after_ndw min v(vw) from=10n to=13.9n
meas tran wl0_hi find v(wl0) at=17n
reset
tran 1n 10.017u 0 0.5n
meas tran vw_10us find v(vw) at=10.01u
meas tran vdd_v find v(vdd) at=10.01u
let vnw_10us_mv = (vdd_v - vw_10us)*1000
print vnw_10us_mv
* write right after the read (F8): PCW falls at 10.011 us (pSw on, the bias stays on); V_W left below VDD 0.5, 1, 2 ns later
meas tran vw_w05 find v(vw) at=10.0115u
meas tran vw_w1 find v(vw) at=10.012u
meas tran vw_w2 find v(vw) at=10.013u
meas tran t_w20_s when v(vw)=vdd_v-0.02 rise=1 from=10.011u
let wr_gap05_mv = (vdd_v - vw_w05)*1000
let wr_gap1_mv = (vdd_v - vw_w1)*1000
let wr_gap2_mv = (vdd_v - vw_w2)*1000
let t_restore20_ns = t_w20_s*1e9 - 10011.05
print wr_gap05_mv wr_gap1_mv wr_gap2_mv t_restore20_ns
.endc
.end
