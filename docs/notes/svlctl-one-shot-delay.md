# svlctl: PDM pulse missing with MOS-capacitor delay stages

Seen: `signoff sim build/dev/h3.toml svlctl_modes --corner tt`: pdm_w_s found nothing (PDM never crossed VDD/2 on
write entry) and the hold-entry NDW pulse peaked at 0.35 V.

Cause: the one-shot delay stages were minimum inverters loaded by 1 x 1 um MOS capacitors (~9 fF, and only above
threshold). The delayed input of the PDM gate (d2) fell at the same time as CM rose, so the NAND never pulled low;
the ENR-fall pulse was also eaten by the slow ENR edge out of the flip-flop.

Fix: delay loads are cap_cmim (linear, no gate leakage in hold; 4 x 4 um ~24 fF on d1 and g1, 3.2 x 3.2 um on d2,
4.5 x 4.5 um on the t_rdy stages), ENR is sharpened by an inverter (enrb) before the hold-entry one-shot, and the
NDW buffer chain is stronger. After the fix PDM is 0.67 ns wide at tt and 1.35 ns at ss. Still open: the hold-entry
NDW pulse is 0.15 ns (tt) and 0.36 ns (ss), narrower than the 0.5-1 ns aimed at.
