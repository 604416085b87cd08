# svlctl: one-shot pulses (PDM, NDW) missing or too narrow

First cut, `signoff sim build/dev/h3.toml svlctl_modes --corner tt`: with minimum inverters loaded by 1 x 1 um MOS
capacitors the PDM pulse never crossed VDD/2 and the hold-entry NDW pulse peaked at 0.35 V: the delayed input fell
with CM, and the ENR-fall pulse was eaten by ENR's slow edge. Fix then: cap_cmim delay loads (linear, no gate
leakage) and an ENR-sharpening inverter (enrb); PDM became 0.67 ns (tt), 1.35 ns (ss), but the hold-entry NDW pulse
was 0.15 ns (tt), 0.36 ns (ss), against >= 0.5 ns (nSwd must take C_W, ~1 pF, down from ~0.9 V; the bleed holds it).

Second cut (one-shot gate ndwb = not[(nwe.cmd.ENP.ENR) + (enrb.enrd)]):
- Hold entry after a read gave no NDW pulse at ss (ndwb dipped only to 0.49 V): the delayed input enrd starts to
  fall as soon as enrb rises, so its pMOS fought the weak pull-down. Fix: hold branch nMOS 1.0 um, enrd pMOS in the
  pull-up minimum (0.15 um), enrd load cap_cmim 2.5 x 2.5 um behind a minimum 2-stack.
- Hold entry after a read gave no PDM pulse at ss (PDM dipped to 0.57 V): CM rises slowly there (it follows ENR's
  fall) while the delayed readd already decays. Fix: PDM nMOS 0.8 um x3, readd pMOS in PDM minimum, readd behind a
  2-stack into cap_cmim 3.5 x 3.5 um.

Result (`signoff sim build/dev/h3.toml svlctl_modes --corner ss|tt|ff -j 1`), hold after write / hold after read:
ndw_w6_ns, ndw_w9_ns = 2.04, 1.07 (ss); 0.99, 0.63 (tt); 0.56, 0.46 (ff): >= 0.5 ns from tt to ss as required
(0.46 ns at ff, not a requirement there). Read-entry NDW: 0.74 (ss), 0.44 (tt), 0.32 (ff). PDM on write entry /
hold after read: 1.35, 1.27 (ss); 0.73, 0.68 (tt); 0.51, 0.46 (ff) - wider than the 0.5-1 ns aimed at, at ss.
