# loops bench without an operating point at ff, 100 C, 1.08 V

At the crossing ff, 100 C, 1.08 V (ff_hot_low in crossings/kinota.toml) the `loops` bench did not
finish within its 10-minute time-out. Its log showed every one of the 14 operating points failing
dynamic gmin stepping, true gmin stepping and source stepping, and then falling back to a transient
operating point. The first of those stopped with 'timestep too small' and left every node of both
OTA copies at NaN, so each later AC run started from nothing and took minutes.

The bench solves two whole OTA cores with ideal common-mode feedback and 1 GH inductors on the
summing nodes, with no starting guess. The same cores in `ota_ac` carry nodesets and converge at that
crossing.

Fix: `loops` now gives both copies the same nodesets as `ota_ac` (outputs at 0.6 V, summing nodes,
booster and cascode nodes and cmc near their tt values). The gmin and source stepping still fail at
ff_hot_low, but the transient operating point now finishes, and the whole bench ran in about two
minutes (`signoff sim crossings/kinota.toml loops --corner ff_hot_low`, schematic): boost_n_pm
73.3 deg, boost_p_pm 90.2 deg, cmfb_pm 96.7 deg, bias_pm 70.1 deg, CM loop gain at 100 Hz 9.7 dB
(phase 2) and 2.8 dB (phase 1). At the five corners of signoff/kinota.toml the operating points
converge without the transient fallback, as before, and every printed figure is the same to the
printed digit (`signoff sim signoff/kinota.toml loops -j 2`).
