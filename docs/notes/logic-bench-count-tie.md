# Logic bench: the start-up settling case at a count's tie

The case settle_l7 runs the band search with the start-up kick on VBN (design review L7) and
without it, and checks that both pick the same band.

Failure: with 3.0 GHz 0.37 of a band step off a band's middle, the search picked band 65 with the
kick and band 66 (the best) without it. Found on a hand-set law while the measured laws
were not in the tree.

Cause: not the settling. The 768 cycles of bias settle are over seven of VBN's time constants
at tt (five take 502), so the kick is under a thousandth of a band when the search starts. One
count of the search is about half a band, so at that place the two bands' counts lie within one
count of the target, and the tie is broken by where the DCO's phase sits when the count window
opens, which the kick moves (its integral is several DCO cycles).

Fix: the places of the case sit off that tie (the band's middle and 0.2 of a band step either
side), so a different band can only come from the settling. The search's choice at a tie is
judged by search_range, within one band of the best.
