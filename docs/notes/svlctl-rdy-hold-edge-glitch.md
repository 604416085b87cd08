# svlctl: RDY glitch at a hold edge once t_rdy was shortened

Seen: `signoff sim build/dev/h3.toml svlctl_modes --corner tt` (and ff) with the CLK delay of RDY cut to ~0.7 ns at
tt: rdy_in_hold = 0.54 V (tt), 1.0-1.12 V (ff), pulses ~0.3 ns wide about 0.8 ns after the hold-entry edges (cycle 9,
hold after a read; at ff also cycles 0 and 6).

Cause: RDY = ENR.ENP.CLK.CLKd uses ENR and ENP from flip-flops clocked by the same edge. At a hold edge ENR is still
1 until the flip-flop's clock-to-Q has passed and the heavily loaded ENR net has fallen (~0.6 ns at tt); a CLK
delay shorter than that lets RDY rise for an access that is not there.

Fix made: the dff's clock inverters are 0.3 um (x2 stacks) instead of minimum and its output nMOS 1.0 um x2 (ENR
falls faster), and the CLK delay (c1, c2: cap_cmim 3 x 3 um) outlasts ENR's fall at every corner: rdy_in_hold =
0.4 mV (ss), 0.4 mV (tt), 1.4 mV (ff). Cost: the same delay is ~2.2 ns at ss, which now sets t_rdy there. A delay
that starts from ENR's settled edge would remove the race and the cost; not done yet.
