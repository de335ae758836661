* Boost amplifier for an NMOS cascode: PMOS-input folded cascode
.subckt boost_n in ref out bp bcn ibias vdd vss
xt cs bp vdd vdd sg13_lv_pmos w=3.6u l=0.5u ad=1.224p as=1.224p pd=7.88u ps=7.88u  ; 6 uA tail
xa fa ref cs cs sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; wide for gm/ID at 3 uA, short for a small drain cap at the fold
xb fb in cs cs sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; in on the output side, so the gain inverts
* Each sink must carry at least 10 % more than the whole tail at every corner. Otherwise a fully
* steered pair starves the fold on a large step, the cascode cuts off and the boost loop opens.
xsa fa ibias vss vss sg13_lv_nmos w=1.6u l=0.5u ad=0.544p as=0.544p pd=3.88u ps=3.88u  ; 1.13 to 1.22 times the tail over the corners
xsb fb ibias vss vss sg13_lv_nmos w=1.6u l=0.5u ad=0.544p as=0.544p pd=3.88u ps=3.88u
xca nc bcn fa vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; fold pole above 1 GHz
xcb out bcn fb vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xma nc nc vdd vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; mirror, no cascode so out reaches vdd - 0.15
xmb out nc vdd vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends boost_n
