# Bootstrap capacitors lost their charge at every turn-off

The first bootstrapped gate driver held the gate of its top PMOS (xtop, between the capacitor
and the switch gate) high through a PMOS from x whose gate was the switch gate itself. In a
test deck of one input driver and one four-switch group at tt, the boost level fell from
1.09 V at the operating point to 0.85 V once the clocks ran, and the vcmi copy below it from
0.57 V to 0.38 V (schematic).

Cause: at turn-off, the pull-down starts on the switch gate while xtop is still on, because its
gate only rises once the switch gate has fallen. The capacitor then discharges straight into
the pull-down, and the charging device has to refill it from the boost level every cycle, about
30 uA for the two drivers.

Fix: xtop's gate is pulled to the boost level by a PMOS on the phase itself (xhold), so xtop
turns off at the clock edge, before the gate falls. The same deck then held the boost level at
1.04 V and the vcmi copy at 0.62 V at tt.

A second fault showed in the same deck. The boost level first stood one diode above the vcmi
copy, on one current. At ss_cold that stack needs more than the 1.08 V supply, so the source ran
out of headroom and starved the copy, which sat at 0.49 V against 0.69 V with its own current.
The boost level now has its own branch of two diodes to ground, and the copy has its own 50 uA.
