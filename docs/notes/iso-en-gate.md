# EN through an isolation gate without more hold current

- Need (revision 2, review G2): ctl latches EN beside A and WE, so EN enters the VDDP domain and needs an isolation
  gate like the others (ENI = EN and VPOK). One more gate of the old kind (NAND with NCW doubled, output pMOS 3-stack,
  minimum devices) adds 0.24 nA (inputs low) to 0.30 nA (inputs high) at ff/85 C/1.32 V, a quarter of the macro's
  1.2 nA of hold margin.
- Fix: every input gate (A0-A3, D0-D15, WE, EN; not CLK's) with NCW three times in its NAND's nMOS stack and a
  4-stack of off pMOS in its output inverter. iso alone, NCW = 0, every input tied low or high, operating point at
  ff/85 C/1.32 V (scratch deck, `ngspice -b`, build/iso.spice of each version):

  | iso                              | inputs low | inputs high |
  |----------------------------------|------------|-------------|
  | 21 gates, 2 + 3 stacks (before)  | 6.67 nA    | 7.87 nA     |
  | 22 gates, 2 + 3 stacks           | 6.91 nA    | 8.17 nA     |
  | 22 gates, 3 + 3 stacks           | 6.31 nA    | 6.78 nA     |
  | 22 gates, 2 + 4 stacks           | 6.14 nA    | 7.40 nA     |
  | 22 gates, 3 + 4 stacks (built)   | 5.54 nA    | 6.01 nA     |

  (benches/aon_hold.sp gave 6.54 nA for the old iso with its real loads; the macro's hold bench is not rerun here.)
- Cost: the inputs' rising edges into ctl are slower (a 4-stack of 0.15 um pMOS): set-up time, not access time, since
  A, WE and EN are latched while CLK is low and the CLK gate is unchanged.
