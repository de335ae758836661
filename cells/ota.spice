* Telescopic OTA stack with its replica and local bias
.subckt ota inp inn outp outn cmc gn1 gn2 gp1 gp2 xn1 xn2 xp1 xp2 tail vcmi refn refp vbref bp bcn bcp ibias vdd vss

* main stack
xtail tail tg vss vss sg13_lv_nmos w=240u l=0.5u ng=48 ad=45.6p as=47.1p pd=258.24u ps=268.84u  ; 1 uA/um keeps Vdsat near its 0.15 V floor at 100 C
xin1 xn1 inp tail vss sg13_lv_nmos w=64u l=0.2u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u  ; gm/ID 19 at 117 uA
xin2 xn2 inn tail vss sg13_lv_nmos w=64u l=0.2u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u
xcn1 outn gn1 xn1 vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u  ; twice the first build for Vdsat, still short so boost_n stays fast
xcn2 outp gn2 xn2 vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
xcp1 outn gp1 xp1 xp1 sg13_lv_pmos w=80u l=0.13u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u  ; 1.5 uA/um, body on source for headroom
xcp2 outp gp2 xp2 xp2 sg13_lv_pmos w=80u l=0.13u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
xld1 xp1 cmc vdd vdd sg13_lv_pmos w=120u l=0.3u ng=24 ad=22.8p as=24.3p pd=129.12u ps=139.72u  ; 1 uA/um, Vdsat 0.16 V at ss_hot
xld2 xp2 cmc vdd vdd sg13_lv_pmos w=120u l=0.3u ng=24 ad=22.8p as=24.3p pd=129.12u ps=139.72u

* unit references, 10 uA each
xbd ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; NMOS unit diode
xbn1 nb ibias vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbc bp bcn nb vss sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u  ; cascode, so xbn1 sits at the unit diode's Vds and bp carries 9.9 to 10.2 uA
xbpd bp bp vdd vdd sg13_lv_pmos w=6u l=0.5u ad=2.04p as=2.04p pd=12.68u ps=12.68u  ; PMOS unit diode

* tail gate: one tail unit as a diode at the tail's own Vds
xtp tm bp vdd vdd sg13_lv_pmos w=6u l=0.5u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xtc tg bcp tm tm sg13_lv_pmos w=6u l=0.5u ad=2.04p as=2.04p pd=12.68u ps=12.68u  ; cascode, so the feed sits near the unit diode's Vsd
* The replica pair follows the real input common mode, so the diode's drain moves with the tail and
* the tail's own output conductance is cancelled. Without it the tail undoes the CMFB through Cf.
xtr1 tg inp td vss sg13_lv_nmos w=4u l=0.2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; one input finger each
xtr2 tg inn td vss sg13_lv_nmos w=4u l=0.2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xtd td tg vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u  ; a 24th of the tail in the same 5 um fingers, because finger width moves the ratio

* input common mode: replica input device over a resistor
xrp vcmi bp vdd vdd sg13_lv_pmos w=6u l=0.5u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xri vcmi vcmi rtail vss sg13_lv_nmos w=5u l=0.2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; input density, 10 uA
xrt rtail vss vss rppd w=0.5u l=30u  ; tail drain at 0.17 V, 20 mV over its Vdsat at 100 C
xcv vcmi vss cap_cmim w=18u l=18u ; 0.5 pF holds vcmi against switch kicks

* boost_n reference
xnp refn bp vdd vdd sg13_lv_pmos w=6u l=0.5u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xnr refn vss vss rppd w=0.5u l=54.8u  ; 0.34 V, shared between the pair and the NMOS cascode

* boost_p reference
xpr vdd refp vss rppd w=0.5u l=28.1u  ; 0.19 V below vdd, the load's Vdsat plus its share at ss_hot
xpn refp ibias vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* load gate reference for the CMFB
xvr vbref vbref vdd vdd sg13_lv_pmos w=13u l=0.3u ng=2 ad=2.47p as=4.42p pd=13.76u ps=27.36u  ; sets the output common mode 5 to 15 mV above vcmo
xvn vbref tg vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u  ; a tail unit at high Vds, so the output common mode rises with vdd where the NMOS half needs it

* cascode gate biases of the boosters
xcnp bcn bp vdd vdd sg13_lv_pmos w=6u l=0.5u ad=2.04p as=2.04p pd=12.68u ps=12.68u
* bp now depends on bcn through xbc, so a weak always-on PMOS keeps bcn off zero at power-up
xcns bcn vss vdd vdd sg13_lv_pmos w=0.15u l=5u ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; under 1 uA
xcnc bcn bcn bcs vss sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u  ; copy of xbc over a copy of the unit diode
xcnd bcs bcs vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; bcn about 0.55 to 0.85 V
xcpn bcp ibias vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcpd bcp bcp vdd vdd sg13_lv_pmos w=2.2u l=1u ad=0.748p as=0.748p pd=5.08u ps=5.08u  ; bcp high enough for boost_p at ff, 100 C, 1.08 V
.ends ota
