* Boost amplifier for a PMOS cascode: NMOS-input folded cascode
.subckt boost_p in ref out bp bcp ibias vdd vss
xt cs ibias vss vss sg13_lv_nmos w=1.2u l=0.5u ad=0.408p as=0.408p pd=3.08u ps=3.08u  ; 6 uA tail
xa fa ref cs vss sg13_lv_nmos w=3u l=0.3u ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; gm/ID 22 at 3 uA
xb fb in cs vss sg13_lv_nmos w=3u l=0.3u ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; in on the output side, so the gain inverts
xsa fa bp vdd vdd sg13_lv_pmos w=4.5u l=0.5u ad=1.53p as=1.53p pd=9.68u ps=9.68u  ; 7.5 uA source
xsb fb bp vdd vdd sg13_lv_pmos w=4.5u l=0.5u ad=1.53p as=1.53p pd=9.68u ps=9.68u
xca nc bcp fa fa sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcb out bcp fb fb sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xma nc nc vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; mirror, no cascode so out reaches 0.15 V
xmb out nc vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends boost_p
