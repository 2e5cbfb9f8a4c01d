# Sizes of every primitive: the smallest, the one the stage uses, and the largest.
# Each row is a cell of signoff/primitives.toml. Widths and lengths in um,
# fingers per side.

set prim::sizes {
    guardring_sm  {guardring {kind p width 2 height 2 rows 1}}
    guardring_ota {guardring {kind n width 18 height 8.5 rows 1}}
    guardring_lg  {guardring {kind p width 40 height 20 rows 2}}
    diffpair_sm   {diffpair {device nfet w 0.5 l 0.15 fingers 8 dummies 1}}
    diffpair_ota  {diffpair {device pfet w 5 l 0.5 fingers 16 dummies 1 well s}}
    diffpair_lg   {diffpair {device pfet w 5 l 1 fingers 16 dummies 2 rows 2}}
    tgate_sm      {tgate {wn 4 wp 8 l 0.15 nfingers 1 pfingers 1 dummies 1}}
    tgate_dac     {tgate {wn 4 wp 8 l 0.15 nfingers 4 pfingers 4 dummies 1}}
    tgate_lg      {tgate {wn 5 wp 10 l 0.15 nfingers 32 pfingers 32 dummies 1}}
    caparray_sm    {caparray {w 4 l 4 rows 2 columns 2 map {{c1 c2} {c2 c1}}}}
    caparray_stage {caparray {w 8 l 8 rows 4 columns 4 map {{c1p c1n c2n c2p} {c2n c2p c1p c1n} {c1n c1p c2p c2n} {c2p c2n c1n c1p}}}}
    caparray_lg    {caparray {w 12 l 12 rows 4 columns 6 map {{c1 c2 c1 c2 c1 c2} {c2 c1 c2 c1 c2 c1} {c1 c2 c1 c2 c1 c2} {c2 c1 c2 c1 c2 c1}}}}
    caparray_bank_a {caparray {w 4 l 4 rows 8 columns 4 map {{pl pl nl nl} {pl pl nl nl} {pl pl nl nl} {pl pu nu nl} {pl pl nl nl} {pl pl nl nl} {pl pl nl nl} {pl pl nl nl}} dividers {p {upper pu lower pl} n {upper nu lower nl}} collectors above}}
    caparray_bank_b {caparray {w 8 l 8 rows 3 columns 2 map {{pl nl} {pu nu} {pl nl}} dividers {p {upper pu lower pl} n {upper nu lower nl}} collectors above}}
    mirror_sm     {mirror {device nfet w 4 l 1 fingers 2 ratio 2 cascode on}}
    mirror_ota    {mirror {device nfet w 5 l 2 lc 1 fingers 2 outputs {16 16} cascode on joint on
                           map {{1 2 2 1 1 2 2 1 A 1 2 2 1 1 2 2 1}}}}
    mirror_load   {mirror {device pfet w 5 l 2 lc 2 fingers 4 outputs {68 68} cascode on joint on
                           map {{1 2 1 1 2 1 2 2 1 2 1 1 2 1} {2 1 2 2 1 2 1 1 2 1 2 2 1 2}
                                {1 2 1 2 1 2 A A 2 1 2 1 2 1}
                                {2 1 2 2 1 2 1 1 2 1 2 2 1 2} {1 2 1 1 2 1 2 2 1 2 1 1 2 1}}}}
    mirror_lg     {mirror {device pfet w 10 l 2 lc 1 fingers 4 ratio 7 cascode on}}
}
