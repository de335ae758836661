# Whole-modulator run is over its CPU budget

The plan allows 4 CPU-minutes for one `mod_dc` run at tt. The run takes 6.5 CPU-minutes.

Cause: about 480 MOS with the kit's PSP model at about 43,000 time points. The clock driver has
148 MOS, the two OTA cores 166 and the 56 transmission gates 112. The first trim mirror of
unit instances added 580 more (see bias-mirror-device-count.md), and a global reltol of 1e-4
more than doubled the time (see transient-stalls-at-slow-corners.md); both are fixed.

The clock driver has since been rebuilt with 84 MOS and the transient takes a 50 fC charge
tolerance; the side-by-side figures against this first build are in
modulator-run-time-ratio.md.
