# sram16x16: review table

Each finding of the plan's design review (R1 to R13, ../shared/design-review.md) and of its second review (S1 to S3),
the bench, case or test that covers it, and its state with the run that showed it. "Schematic" means the leaf
schematics with junction areas and estimated wire loads; nothing here is from an extracted layout yet.

| id | finding (short) | covered by | state |
|----|-----------------|------------|-------|
REVIEW_ROWS

## Second review of the plan (S1 to S3), in short

- S1, stale RDY: ctl had no EN input, so only RDY could stop an access, and nothing said when RDY falls; a hold edge
  after a write could have raised a word line with the write drivers on. Held for the plan. The design keeps RDY
  low between cycles (RDY = ACCESS and CLK and delayed CLK, docs/design.md), never high in hold or wake.
- S2, a checkerboard cannot see a decoder slip: rows of equal words hide an address that selects another row. Held
  for the plan. The checkerboard bench writes the inverse as a march (read the old word, write its inverse, at each
  address), so a row shared by two addresses reads wrong.
- S3, a model that cannot fail a write or disturb a read makes its march and trim codes meaningless. Held for the
  plan. The model is not built yet; the rule is in its pending row: margins per code and corner from the block
  benches, a read with negative margin flips the cell, a write with negative margin leaves it.
