# NBL.a errors at every well tie of the OTA core

The first DRC run of the drawn OTA core (commit 91f6dda) reported 32 NBL.a
errors (nBuLay narrower than 1 um), all at ntap1 ties. The kit's ntap1 PCell draws
an nBuLay square (32/0) 0.24 um larger than its active. The maximal deck also grows an nBuLay of
its own from every NWell, shrunk by 1.5 um and grown back by 0.5 um, and checks the width of the
union of the two. Where the PCell's square sits near the edge of a larger well, that union has
corners 0.55 um apart, which the width check flags.

Fix: the layout script leaves out the nBuLay layer of the PCells. A well tie in a plain NWell
needs no buried layer, and LVS reads ntap1 as a wire either way. The next DRC run had no NBL.a
error, and LVS still matched.
