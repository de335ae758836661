* Clock driver for the switch phases, DAC selects and reset

.subckt clkdrv_inv in out vdd vss wn=0.5u wp=1u
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends clkdrv_inv

.subckt clkdrv_nand a b out vdd vss wn=2u wp=2u
xn1 out a mid vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xn2 mid b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xp1 out a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
xp2 out b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends clkdrv_nand

.subckt clkdrv_nor a b out vdd vss wn=1u wp=4u
xn1 out a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xn2 out b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xp1 out a mid vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
xp2 mid b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends clkdrv_nor

* one phase: gated advanced pair, then three inverters to each delayed line
* Phase 2 passes w1=1.7u, because its first delay nodes also drive the DAC select gates.
.subckt clkdrv_phase phi other otherb pa pab p pb d pd vdd vss w1=0.8u w1b=0.85u

* gating
* the true branch waits for otherb to rise and the complement branch for other to fall
* 3 um input inverter matches the NOR branch to the NAND branch
xi phi phib vdd vss clkdrv_inv wn=3u wp=6u
* small gates keep the load on the phase source and the other phase's lines low
xg phi otherb c vdd vss clkdrv_nand wn=2u wp=1.6u
xgb phib other cb vdd vss clkdrv_nor wn=2u wp=8u
* 4 um drivers keep edges under 100 ps into the 60 fF summing-node switch load
xa c pa vdd vss clkdrv_inv wn=4u wp=8u
xab cb pab vdd vss clkdrv_inv wn=4u wp=8u

* delay
* The weak first inverter sets the advance of about 150 ps at tt. w1b is a little wider than w1 because cb settles later than c.
xd1 c d vdd vss clkdrv_inv wn={w1} wp={2*w1}
xd2 d e vdd vss clkdrv_inv wn=3.5u wp=7u
xd1b cb pd vdd vss clkdrv_inv wn={w1b} wp={2*w1b}
xd2b pd eb vdd vss clkdrv_inv wn=3.5u wp=7u
* 11/30 um drivers keep edges near 100 ps into 150 fF plus the other phase's gates
xo e p vdd vss clkdrv_inv wn=11u wp=30u
xob eb pb vdd vss clkdrv_inv wn=11u wp=30u
.ends clkdrv_phase

* a select gate and its line driver, in place of the second delay inverter and the phase driver
.subckt clkdrv_select_nand a b out vdd vss
* 7 um gate keeps the select within 15 ps of p2
xg a b f vdd vss clkdrv_nand wn=7u wp=7u
xo f out vdd vss clkdrv_inv wn=11u wp=30u
.ends clkdrv_select_nand

.subckt clkdrv_select_nor a b out vdd vss
xg a b f vdd vss clkdrv_nor wn=3.5u wp=14u
xo f out vdd vss clkdrv_inv wn=11u wp=30u
.ends clkdrv_select_nor

.subckt clkdrv phi1 phi2 bit rst p1 p1b p1a p1ab p2 p2b p2a p2ab dp dpb dn dnb rs rsb vdd vss

* phases
* An advanced phase rises only after the other phase's delayed lines have turned off, which keeps the non-overlap gap at slow corners.
xph1 phi1 p2 p2b p1a p1ab p1 p1b d1 d1b vdd vss clkdrv_phase
xph2 phi2 p1 p1b p2a p2ab p2 p2b d2 d2b vdd vss clkdrv_phase w1=1.7u w1b=1.8u

* DAC selects
* The select gates take phase 2 from its first delay nodes, so dp and dn keep p2's timing. bit only changes while phase 2 is low.
* a small first inverter keeps the load and its kickback off the comparator's latch
xbit bit bitb vdd vss clkdrv_inv wn=1u wp=2u
xbuf bitb bitd vdd vss clkdrv_inv wn=2u wp=4u
xdp d2 bitd dp vdd vss clkdrv_select_nand
xdpb d2b bitb dpb vdd vss clkdrv_select_nor
xdn d2 bitb dn vdd vss clkdrv_select_nand
xdnb d2b bitd dnb vdd vss clkdrv_select_nor

* reset
* static, so small devices are enough
xr1 rst rsb vdd vss clkdrv_inv
xr2 rsb rs vdd vss clkdrv_inv wn=1u wp=2u

* estimated wire loads
xw1 p1 vss cparasitic c=10f
xw2 p1b vss cparasitic c=10f
xw3 p2 vss cparasitic c=10f
xw4 p2b vss cparasitic c=10f
xw5 dp vss cparasitic c=10f
xw6 dpb vss cparasitic c=10f
xw7 dn vss cparasitic c=10f
xw8 dnb vss cparasitic c=10f
xw9 p1a vss cparasitic c=5f
xw10 p1ab vss cparasitic c=5f
xw11 p2a vss cparasitic c=5f
xw12 p2ab vss cparasitic c=5f
xw13 rs vss cparasitic c=5f
xw14 rsb vss cparasitic c=5f

.ends clkdrv
