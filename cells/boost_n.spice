* Boost amplifier for an NMOS cascode: PMOS-input folded cascode
.subckt boost_n in ref out bp bcn ibias vdd vss
xt cs bp vdd vdd sg13_lv_pmos w=3.6u l=0.5u ad=1.224p as=1.224p pd=7.88u ps=7.88u  ; 6 uA tail
xa fa ref cs cs sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; gm/ID 23 at 3 uA, small drain cap at the fold
xb fb in cs cs sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; in on the output side, so the gain inverts
xsa fa ibias vss vss sg13_lv_nmos w=1.5u l=0.5u ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; 7.5 uA sink
xsb fb ibias vss vss sg13_lv_nmos w=1.5u l=0.5u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xca nc bcn fa vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; fold pole above 1 GHz
xcb out bcn fb vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xma nc nc vdd vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; mirror, no cascode so out reaches vdd - 0.15
xmb out nc vdd vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends boost_n
