# Clock non-overlap fell to 0.12 ns at ss_cold

The clock driver delays the input-side phases by about 150 ps behind the advanced phases. At
ss_cold the delayed falling edge of one phase and the advanced rising edge of the other came
within 0.12 ns of each other, against a required 0.15 ns.

Cause: the 0.4 ns non-overlap from the bench is shared between the 150 ps advance and the
driver skew, which grows at the slow corner.

Fix: each advanced phase is gated by the delayed copy of the other phase, so p2a cannot rise
before p1 has fallen, and the reverse. The gap at 50 % crossings is now at least 0.17 ns at every
corner.

These figures come from the clock driver's own deck, with 60 fF on each advanced line. Inside the
modulator the advanced lines carry only the bootstrapped gates' clock inputs and rise earlier, so
the gap at 50 % is smaller there: 116 ps after phase 1 and 90 ps after phase 2 at ss_cold, 117 and
91 ps at ss_hot, and 220 ps or more at the fast corners (24-cycle tt and corner decks of the
modulator, schematic, doc/notes/modulator-run-time-ratio.md, third attempt). The switches that
share a node still stay about 0.35 ns apart at ss_cold, because a boosted gate rises about 0.3 ns
after its advanced line, so the phases do not overlap at any switch.
