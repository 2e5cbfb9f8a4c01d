# Size table of the centroid test cells; the check reads each generator, its dummies, and an array's map and dividers

set prim::sizes {
    pair_clean          {diffpair {device nfet w 0.5 l 0.15 fingers 4 dummies 1}}
    pair_two_dummies    {diffpair {device nfet w 0.5 l 0.15 fingers 4 dummies 2}}
    pair_two_asked      {diffpair {device nfet w 0.5 l 0.15 fingers 4 dummies 2}}
    pair_x_past         {diffpair {device nfet w 0.5 l 0.15 fingers 4 dummies 1}}
    pair_x_inside       {diffpair {device nfet w 0.5 l 0.15 fingers 4 dummies 1}}
    pair_x_past_swapped {diffpair {device nfet w 0.5 l 0.15 fingers 4 dummies 1}}
    pair_y_past         {diffpair {device nfet w 0.5 l 0.15 fingers 4 dummies 1}}
    pair_y_inside       {diffpair {device nfet w 0.5 l 0.15 fingers 4 dummies 1}}
    pair_one_side       {diffpair {device nfet w 0.5 l 0.15 fingers 4 dummies 1}}
    pair_no_left_dummy  {diffpair {device nfet w 0.5 l 0.15 fingers 4 dummies 1}}
    pair_crossed_gate   {diffpair {device nfet w 0.5 l 0.15 fingers 4 dummies 1}}
    pair_no_dummies     {diffpair {device nfet w 0.5 l 0.15 fingers 4}}
    array_clean          {caparray {w 2 l 2 rows 2 columns 2}}
    array_x_past         {caparray {w 2 l 2 rows 2 columns 2}}
    array_x_inside       {caparray {w 2 l 2 rows 2 columns 2}}
    array_x_past_swapped {caparray {w 2 l 2 rows 2 columns 2}}
    array_y_past         {caparray {w 2 l 2 rows 2 columns 2}}
    array_y_inside       {caparray {w 2 l 2 rows 2 columns 2}}
    array_ring_gap       {caparray {w 2 l 2 rows 2 columns 2}}
    array_one_cap        {caparray {w 2 l 2 rows 2 columns 2}}
    array_worst_first    {caparray {w 2 l 2 rows 2 columns 3}}
    array_worst_last     {caparray {w 2 l 2 rows 2 columns 3}}
    divider_clean          {caparray {w 2 l 2 rows 3 columns 2 map {{pl nl} {pu nu} {pl nl}} dividers {p {upper pu lower pl} n {upper nu lower nl}}}}
    divider_x_past         {caparray {w 2 l 2 rows 3 columns 2 map {{pl nl} {pu nu} {pl nl}} dividers {p {upper pu lower pl} n {upper nu lower nl}}}}
    divider_x_inside       {caparray {w 2 l 2 rows 3 columns 2 map {{pl nl} {pu nu} {pl nl}} dividers {p {upper pu lower pl} n {upper nu lower nl}}}}
    divider_y_past         {caparray {w 2 l 2 rows 3 columns 2 map {{pl nl} {pu nu} {pl nl}} dividers {p {upper pu lower pl} n {upper nu lower nl}}}}
    divider_y_inside       {caparray {w 2 l 2 rows 3 columns 2 map {{pl nl} {pu nu} {pl nl}} dividers {p {upper pu lower pl} n {upper nu lower nl}}}}
    divider_worst_first    {caparray {w 2 l 2 rows 3 columns 2 map {{pl nl} {pu nu} {pl nl}} dividers {p {upper pu lower pl} n {upper nu lower nl}}}}
    divider_worst_last     {caparray {w 2 l 2 rows 3 columns 2 map {{pl nl} {pu nu} {pl nl}} dividers {p {upper pu lower pl} n {upper nu lower nl}}}}
    divider_not_mirror     {caparray {w 2 l 2 rows 3 columns 2 map {{pl nl} {pu nu} {pl nl}} dividers {p {upper pu lower pl} n {upper nu lower nl}}}}
    divider_upper_past     {caparray {w 2 l 2 rows 4 columns 2 map {{pl nl} {pu nu} {pl nl} {pl nl}} dividers {p {upper pu lower pl} n {upper nu lower nl}}}}
    divider_upper_inside   {caparray {w 2 l 2 rows 4 columns 2 map {{pl nl} {pu nu} {pl nl} {pl nl}} dividers {p {upper pu lower pl} n {upper nu lower nl}}}}
    divider_upper_past_low {caparray {w 2 l 2 rows 4 columns 2 map {{pl nl} {pl nl} {pu nu} {pl nl}} dividers {p {upper pu lower pl} n {upper nu lower nl}}}}
    divider_two_uppers     {caparray {w 2 l 2 rows 3 columns 2 map {{pl nl} {pu nu} {pl nl}} dividers {p {upper pu lower pl} n {upper nu lower nl}}}}
    divider_bad_plate      {caparray {w 2 l 2 rows 3 columns 2 map {{pl nl} {pu nu} {pl nl}} dividers {p {upper pu lower pl} n {upper nu lower nl}}}}
    divider_no_mid         {caparray {w 2 l 2 rows 3 columns 2 map {{pl nl} {pu nu} {pl nl}} dividers {p {upper pu lower pl} n {upper nu lower nl} q {upper qu lower ql}}}}
    divider_no_map         {caparray {w 2 l 2 rows 3 columns 2 dividers {p {upper pu lower pl} n {upper nu lower nl}}}}
    ring_only            {guardring {kind p width 2 height 2 rows 1}}
    mirror_clean         {mirror {device nfet w 0.5 l 0.5 lc 0.25 fingers 2 outputs {4 4} cascode on joint on}}
    mirror_rows          {mirror {device nfet w 0.5 l 0.5 lc 0.25 fingers 2 outputs {16 12} cascode on joint on}}
    mirror_plain         {mirror {device nfet w 0.5 l 0.5 lc 0.25 fingers 2 ratio 4 cascode on dummies 1}}
    mirror_x_past        {mirror {device nfet w 0.5 l 0.5 lc 0.25 fingers 2 outputs {4 4} cascode on joint on}}
    mirror_x_inside      {mirror {device nfet w 0.5 l 0.5 lc 0.25 fingers 2 outputs {4 4} cascode on joint on}}
    mirror_plain_x_past  {mirror {device nfet w 0.5 l 0.5 lc 0.25 fingers 2 ratio 4 cascode on}}
    mirror_y_past        {mirror {device nfet w 0.5 l 0.5 lc 0.25 fingers 2 outputs {4 4} cascode on joint on}}
    mirror_y_inside      {mirror {device nfet w 0.5 l 0.5 lc 0.25 fingers 2 outputs {4 4} cascode on joint on}}
    mirror_worst_first   {mirror {device nfet w 0.5 l 0.5 lc 0.25 fingers 2 outputs {4 4} cascode on joint on}}
    mirror_worst_last    {mirror {device nfet w 0.5 l 0.5 lc 0.25 fingers 2 outputs {4 4} cascode on joint on}}
    mirror_swap_left     {mirror {device nfet w 0.5 l 0.5 lc 0.25 fingers 2 outputs {4 4} cascode on joint on}}
    mirror_swap_right    {mirror {device nfet w 0.5 l 0.5 lc 0.25 fingers 2 outputs {4 4} cascode on joint on}}
    mirror_no_left_dummy {mirror {device nfet w 0.5 l 0.5 lc 0.25 fingers 2 outputs {4 4} cascode on joint on}}
    mirror_rows_dummy    {mirror {device nfet w 0.5 l 0.5 lc 0.25 fingers 2 outputs {16 12} cascode on joint on}}
    mirror_two_asked     {mirror {device nfet w 0.5 l 0.5 lc 0.25 fingers 2 outputs {4 4} cascode on joint on dummies 2}}
    mirror_no_side       {mirror {device nfet w 0.5 l 0.5 lc 0.25 fingers 2 outputs {8 4} cascode on joint on}}
    mirror_crossed       {mirror {device nfet w 0.5 l 0.5 lc 0.25 fingers 2 outputs {4 4} cascode on joint on}}
}
