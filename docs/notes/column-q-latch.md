# Column Q latch: slow read-0 through a ratioed keeper

Seen with `signoff sim build/dev/h2.toml column_rw --corner ss -j 1` (bench benches/column_rw.sp; the dev
configuration lists the column, rowdec and bitcell netlists with the kit buffers).

- First cut: Q latch as two cross-coupled keeper inverters (pMOS 0.15/0.26) with nMOS set and reset stacks, Q taken
  from QBI through an inverter. A read of 0 pulled QI low, and QBI then rose only through the weak keeper pMOS:
  sae_to_q_ns = 0.71 at ss (QEN 50 % to Q 50 %: 0.40 ns, of which 0.17 ns the keeper's rise of QBI).
- Cause: a ratioed latch must keep its pull-ups weak so the stacks win, and one of the two data values always goes
  through a weak pull-up before it reaches the pin driver.
- Second cut (complementary pMOS pull-up stacks gated by QENB) and third (NAND SR latch, 2 gates on the reset path)
  gained 0.01-0.02 ns at ss: the extra QENB inverter or the second gate stage took the time back.
- Fix: the pin driver is the latch. SETB = NAND(QEN, SBN) drives a 1.2/0.13 pMOS on Q; the stack QEN.SN (1.0/0.13 x2)
  pulls Q down; a weak keeper (0.15/0.5 feedback) holds Q while QEN = 0. One stage from SN or SETB to the pin.
  Result at ss with an 87 mV bitline split at SAE: SAE 50 % to Q 50 % 0.57 ns (0.31 ns of it the bench's QEN
  buffer into 100 fF), against 0.74 ns with the NAND SR latch.
