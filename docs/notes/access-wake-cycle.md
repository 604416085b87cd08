# The access bench at 14 ns: a 14 ns wake cycle left the first read after hold at 6.4 ns

Runs: benches/access.sp at ss, copies of signoff's run folder run by ngspice alone (one thread), schematic, code 8,
2026-12-25; meas/access.py on the waveform.

- Change: the access bench moved from the 20 ns clock to the checkerboard's 14 ns, the fastest the macro runs at in
  these benches, so that the restore after a write and the reads back to back in read mode (review F17) have the
  least time.
- Seen: the first read after the 2 us hold took 6.416 ns from CLK to the last Q (5.08 ns with a 20 ns clock's wake
  cycle): with the whole clock at 14 ns the wake cycle lasted 14 ns too.
- Cause: the wake cycle (the first edge with EN = 1 after a hold) switches VDDP on and waits for VPOK (about 10 ns
  after its edge at ss) before pSw lifts V_W and the supplies leave their hold levels; 4 ns later the first read
  began with them still on the way.
- Fix (bench): every bench's wake cycle lasts 20 ns (scripts/gen_benches.py, WAKE_NS; the clock stops low for 6 ns
  after the wake edge's cycle in the 14 ns benches); the datasheet's wake cycle is at least that. With it the first
  read after hold took 5.082 ns at ss; the slowest read there is now one of the back-to-back reads (6.246 ns).
