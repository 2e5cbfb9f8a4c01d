# made-up size table for the twin check
set prim::sizes {
    diffpair_ota {diffpair {device pfet w 5 l 0.5 fingers 16 dummies 1 well s}}
    mirror_two {mirror {device nfet w 5 l 2 lc 1 fingers 2 outputs {16 16} cascode on joint on
                        map {{1 2 2 1 1 2 2 1 A 1 2 2 1 1 2 2 1}}}}
}
