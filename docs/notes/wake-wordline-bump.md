# Word lines bump at the wake edge

Seen in the typical checkerboard run (`signoff sim signoff/sram16x16.toml checkerboard --corner tt`, plotted in
docs/svl_levels_tt.png): at the wake edge after the power-up hold, WL0 rises to about 0.4 V for a few ns while no
access is under way.

- Cause: at the wake edge svlctl turns pSw on (PCW = 0), so V_W rises to VDD at once, while VDDP is still coming up
  through the header (several ns). The row gates run on VDDP, so their outputs, the WL drivers' inputs, are still
  low, and every word-line driver passes part of V_W to its word line until VDDP is up.
- Effect so far: the hold bench at ff (cells preloaded, hold, wake, 16 reads) reads back 256 of 256; a cell at the
  hold level of V_M with a 0.4 V word line is not flipped there, but nothing bounds the bump at other corners.
- Fix (not done yet): keep pSw off at the wake edge until VDDP is up (PCW from a delayed wake), or clamp the word
  lines while VDDP is low; then a row that bounds the largest word-line voltage in the wake cycle.
