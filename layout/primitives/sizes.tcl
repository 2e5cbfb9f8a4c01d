# Sizes of every primitive: the smallest, the one the stage uses, and the largest.
# Each row is a cell of signoff/primitives.toml. Widths and lengths in um,
# fingers per side.

set prim::sizes {
    guardring_sm  {guardring {kind p width 2 height 2 rows 1}}
    guardring_ota {guardring {kind n width 18 height 8.5 rows 1}}
    guardring_lg  {guardring {kind p width 40 height 20 rows 2}}
    diffpair_sm   {diffpair {device nfet w 0.5 l 0.15 fingers 8 dummies 1}}
    diffpair_ota  {diffpair {device pfet w 5 l 0.5 fingers 8 dummies 1 well s}}
    diffpair_lg   {diffpair {device pfet w 5 l 1 fingers 16 dummies 2 rows 2}}
}
