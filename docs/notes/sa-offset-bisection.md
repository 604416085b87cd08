# sa_offset bench: a bisection step that the latch could not resolve in time

Seen with `signoff sim build/dev/h2.toml sa_offset --corner tt -j 2 --samples 0` (benches/sa_offset.sp).

- First cut: bisection over +-60 mV, 2.5 ns of transient, SAE at 1 ns. The first step is dv = 0 exactly; without
  mismatch the latch is balanced there and stays metastable. With the range made asymmetric (-60 .. +60.1 mV),
  a later step fell 8.6 uV from the trip point and Q was still mid-rail at 2.5 ns.
- Cause: the latch time constant is about 95 ps at tt (1 mV to 10 mV input moves the decision by 0.22 ns), so an
  input of a few uV needs about 1.3 ns more than the window gave.
- Fix: 4 ns after SAE (5 ns of transient), about 40 time constants; the bench still fails (prints no offset) if the
  latch has not resolved or Q is not at a rail at any step, and if either end point decides the wrong way.
