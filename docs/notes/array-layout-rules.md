# Drawn array: rules met on the way to a clean DRC

Run: `make layout`, Magic DRC of the flattened array (scratch), then `signoff run signoff/array.toml --only drc`
(the kit's KLayout deck, one thread).

- Dog-bone diffusion: a 0.20 um (nMOS) or 0.15 um (pMOS) device needs 0.30 um of diffusion around a contact (Cnt.c,
  0.07 um on each side of the 0.16 um cut). With the cut at the minimum 0.11 um from the gate, the wide part ends
  0.04 um from the gate's poly (Gat.d asks 0.07 um). Fix: contacts 0.14 um from a narrow device's gate, in the
  bitcell and in every finger row narrower than 0.30 um.
- Cross-coupling in Metal1: the two links (Q to the right gate, QB to the left) overlap along the word line, so they
  run at two heights; the poly-contact pads then have to clear each other (Gat.b, 0.18 um), the V_S via pad and the
  V_M stub (M1.b, 0.18 um, corner to corner). These set the gap between the n and p strips and the cell height,
  2.46 um (a first sketch at 2.40 um failed M1.b at three corners).
- Word-line end cap: at the array's edges and on each side of the replica column the word line needs 0.18 um of
  poly past the last access device (Gat.c); inside a row the next cell continues it.
- Substrate ties: a 0.45 x 0.30 um tie met Act.d (0.122 um2) but failed pSD.k in KLayout (its pSD under 0.25 um2;
  Magic does not check it): 0.70 x 0.30 um.
- Metal2 and Metal3 ends: a via at the end of a line needs 0.05 um of metal past it in one direction (M2.c1, M3.c1),
  so every bitline and VS line extends past its last via; a via3 landing pad on Metal3 needs 0.144 um2 (M3.d).
- Script: Magic loads a cell of the same name left by an earlier run and paints over it, so an edited script drew
  both versions at once; array.tcl now deletes its .mag files first.
