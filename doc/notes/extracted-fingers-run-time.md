# Run time of the extracted OTA core

Magic extracts every finger of a multi-finger device as a device of its own. The drawn core has
92 devices in its schematic (85 MOS once the dummies are counted as one), but its extraction
held 264 MOS, so the two cores added about 340 PSP devices to every whole-modulator run. One
`mod_dc` run at tt, vin_fs = 0, took 16.5 minutes of wall time on the extraction against 8.6
minutes on the schematic, both started together on this machine, with the same number of time
points (48,777 and 49,235). The extra time went into loading the devices, as in the first
build's profile (doc/notes/modulator-run-time-ratio.md).

## Fix

`make extract` runs `signoff extract` for Magic's own netlist and then `tools/merge_fingers.py`,
which joins the fingers that share gate, bulk, model, length and the pair of source and drain
nets into one device with the summed width and `ng` set to the finger count. Junction areas and
perimeters are summed per node, so a finger drawn the other way round adds its drain figures to
the merged device's source. Every extracted capacitor is kept. Both configurations name the
merged netlist in the core's `extracted` key, so signoff checks it against the schematic before
it is simulated.

With the merged netlist the same pair of runs took 8.7 minutes against 8.1 (power 1.400 mW
against 1.393 mW, all bits equal).

The kit's model does not give a multi-finger device exactly the same as its fingers side by side.
The extracted settle step at tt took 3.96 ns merged against 3.29 ns with every finger apart, and
5.20 ns against 5.35 ns at ff_hot (`signoff sim signoff/kinota.toml settle`), both within the
5.5 ns limit. The schematic describes its devices with `ng` as well, so the merged netlist is the
one that compares with it.
