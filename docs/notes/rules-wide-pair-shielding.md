# Own rule check: the gap between two wide lines was not seen

meas/rules.py (the own check of the wide-metal spacing rules) first measured the space as the kit's deck does:
KLayout's separation check between a metal layer and its wide part (the opening by half the width), projection
metric, run above the limit, with KLayout's default shielding. Its test case m1e_both_wide (tests/cases/rules/: two
0.50 um Metal1 lines 0.21 um apart over 5 um, against M1.e's 0.22 um) gave m1_e_violations = 0, while a 0.16 um line
at the same 0.21 um beside one 0.50 um line gave 1.

Cause: each wide line is on both layers of the check, with the same edges. With shielding, a measurement is made
only where nothing stands between the two facing edges, and the wide line's own edge on the metal layer, lying on
its edge on the wide layer, counts as standing between: the gap between two wide lines is hidden from both sides.
A narrow line has no edge on the wide layer, so its gap is seen.

Fix: the separation check runs unshielded (shielded = False), and the violating edge pairs, each grown by 1 nm,
are merged, so the gap seen from both sides counts once (m1e_both_wide: 1, at x = 0.605, y = 2.5 um, in all four
orientations). Without shielding a measurement can reach through a line to the one behind it; that adds a pair
only where the nearer line is itself closer than the limit (the minimum widths and spaces of Metal1-5 and TopMetal2
put the line behind farther than 0.22/0.24/5 um), and the merged place is then the same one, except for the 0.6 um
rule, where a short line (run under 10 um) 0.18 um from a wide line can hide a longer one 0.52 um behind it: the
check counts that one, a shielded one would count only the parts in plain view.

The kit's deck has the same miss. Run here (2026-12-24): the kit's run_drc.py (tables metal1 and metaln, one part)
on GDS files built from the test cases: m1e_both_wide gives no M1.e marker (and no M1.b: 0.21 um is above 0.18);
m1e_viol (narrow beside wide) gives one M1.e, m1_ef one M1.e and one M1.f, mne_viol on Metal3 one M3.e, tm2_viol
(table topmetal2) one TM2.bR, as meas.rules does. The same runs with table latchup: the kit's LU.b flags
lub_diag_over (a whole N+ square 20.5-21.9 um off a tie's corner) but not lub_21um (an N+ strip whose last 1 um lies
20-21 um from the tie) nor lub_strip_42 (a strip whose middle lies 21 um from both ties), since it flags only an
N+ area that no part of brings within reach of a tie; meas.rules holds every part to 20 um and flags both.
