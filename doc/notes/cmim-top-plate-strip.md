# TopMetal1 slivers at the CMFB and vcmi capacitors

The OTA core takes each cap_cmim top plate out on a 1.64 um TopMetal1 strip down to a Metal5
island outside the bottom plate. The strip was placed from the MIM outline, and the first two DRC
runs reported TM1.a errors (TopMetal1 under 1.64 um wide): four with the strip at a fixed place on
the plate, then six with it flush with the MIM's right edge, at the 3.65 um refresh capacitors and
at xcv.

Cause: the kit's cmim PCell draws TopMetal1 only around its Vmim array, which can be smaller than
the MIM. A 3.65 um capacitor has a 2.52 um TopMetal1 plate, the 18 um one a 17.64 um plate, and
only the 6.3 um one a plate as large as its MIM. The strip stuck out past the plate's edge by
a few tens of nm and left slivers.

Fix: the script reads the PCell's TopMetal1 box and puts the strip flush with its right edge. The
third DRC run was clean.
