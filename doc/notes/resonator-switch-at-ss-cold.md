# Resonator capacitor sampled x2 only partly at ss_cold

Cr (7.5 fF a side) stays on CMOS gates, because a bootstrapped driver for each side of x2
would cost more devices than the capacitor deserves. With the minimum 0.3/0.6 um gates, a
test deck of one Cr branch at ss_cold (the x2 gate, Cr, the vcm gate for phase 2 and boosted
NMOS on its right plate) left the left plate 10 mV short of a 0.1 V step down to 0.5 V at the
end of phase 1, and 7.2 mV short of a 60 mV step down to 0.54 V, the lowest x2 level at -6
dBFS (schematic). Steps up to 0.66 and 0.7 V settled, as did the return to vcm in phase 2
(within 0.5 mV).

Cause: at 0.5 to 0.55 V neither device of the gate has much overdrive at ss_cold, the same
mid-rail problem as in the sampling switches, only on a smaller capacitor.

Fix: the x2 gates are 0.6/1.2 um. The same deck then ends phase 1 within 0.2 mV of 0.5 V.
The phase-2 gates to vcm stay at 0.3/0.6 um.
