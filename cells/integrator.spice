* SC integrators: OTA core, capacitors, switches, the 1-bit DAC and the boosted gates
* Branch s samples sp/sn in phase 1 and takes its phase-2 level from hi/lo, branch a the
* same with ap/an and ahi/alo. The mid-rail switches are single NMOS devices on boosted
* gates: gsp and gsn follow the sampled signal, g1a serves every plate at vcmi or vcm in
* phase 1 and g2a every plate at a summing node or vcm in phase 2.

* First integrator network: c1 = Cs1/Cf1 = 0.1 (0.3 pF, 3 pF), resonator Cr = 7.5 fF on branch a
.subckt scnet1 sp sn hi lo ap an ahi alo outp outn sump sumn vcmi vcmo
+ p1 p1b p1a p1ab p2 p2b p2a p2ab dp dpb dn dnb rs rsb gsp gsn g1a g2a vdd vss

* feedback capacitors
xcfp sumn outp cap_cmim w=44.67u l=44.67u
xcfn sump outn cap_cmim w=44.67u l=44.67u

* branch s
* 6 um NMOS with about 0.85 V of boosted Vgs stay near 0.5 kohm at ss_cold
xcsp slp srp cap_cmim w=14.09u l=14.09u
xcsn sln srn cap_cmim w=14.09u l=14.09u
xs1p slp gsp sp vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xs1n sln gsn sn vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xs2p slp hi dp dpb vdd vss tgate wn=6u wp=12u
xs3p slp lo dn dnb vdd vss tgate wn=6u wp=12u
xs2n sln lo dp dpb vdd vss tgate wn=6u wp=12u
xs3n sln hi dn dnb vdd vss tgate wn=6u wp=12u
xs4p srp g1a vcmi vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xs4n srn g1a vcmi vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xs5p srp g2a sumn vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xs5n srn g2a sump vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* branch a
* Cr is small enough for CMOS gates on its left plate. The x2 gates are 0.6 um because at
* 0.3 um Cr took only 88 % of a 60 mV step down to 0.54 V within phase 1 at ss_cold.
xcap alp arp cap_cmim w=2.18u l=2.18u
xcan aln arn cap_cmim w=2.18u l=2.18u
xa1p alp ap p1 p1b vdd vss tgate wn=0.6u wp=1.2u
xa1n aln an p1 p1b vdd vss tgate wn=0.6u wp=1.2u
xa2p alp ahi dp dpb vdd vss tgate wn=0.3u wp=0.6u
xa3p alp alo dn dnb vdd vss tgate wn=0.3u wp=0.6u
xa2n aln alo dp dpb vdd vss tgate wn=0.3u wp=0.6u
xa3n aln ahi dn dnb vdd vss tgate wn=0.3u wp=0.6u
xa4p arp g1a vcmi vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xa4n arn g1a vcmi vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xa5p arp g2a sumn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xa5n arn g2a sump vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u

* reset sets each node to its common mode, which clears the state and charges Cf to vcmi - vcmo
* Plain transmission gates, because a boosted gate has no charge until the clocks have run.
xr1 sump vcmi rs rsb vdd vss tgate wn=6u wp=12u
xr2 sumn vcmi rs rsb vdd vss tgate wn=6u wp=12u
xr3 outp vcmo rs rsb vdd vss tgate wn=6u wp=12u
xr4 outn vcmo rs rsb vdd vss tgate wn=6u wp=12u

* wire loads
xwsp sump vss cparasitic c=10f
xwsn sumn vss cparasitic c=10f
xwop outp vss cparasitic c=15f
xwon outn vss cparasitic c=15f
.ends scnet1

* Second integrator network: c2 = Cs2/Cf2 = 0.5 (0.2 pF, 0.4 pF), DAC Cd2 = 40 fF on branch a (c2 g = 0.1)
* Branch s takes hi/lo (both vcm) in phase 2 and branch a samples ap/an (vcm) in phase 1.
.subckt scnet2 sp sn hi lo ap an ahi alo outp outn sump sumn vcmi vcmo
+ p1 p1b p1a p1ab p2 p2b p2a p2ab dp dpb dn dnb rs rsb gsp gsn g1a g2a vdd vss

* feedback capacitors
xcfp sumn outp cap_cmim w=16.28u l=16.28u
xcfn sump outn cap_cmim w=16.28u l=16.28u

* branch s
* Every phase-2 switch of Cs2 is in the settling path, 4 um keeps each near 0.6 kohm at ss_cold
xcsp slp srp cap_cmim w=11.49u l=11.49u
xcsn sln srn cap_cmim w=11.49u l=11.49u
xs1p slp gsp sp vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xs1n sln gsn sn vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xs2p slp g2a hi vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xs2n sln g2a lo vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xs4p srp g1a vcmi vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xs4n srn g1a vcmi vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xs5p srp g2a sumn vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xs5n srn g2a sump vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* branch a
xcap alp arp cap_cmim w=5.11u l=5.11u
xcan aln arn cap_cmim w=5.11u l=5.11u
xa1p alp g1a ap vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xa1n aln g1a an vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xa2p alp ahi dp dpb vdd vss tgate wn=1u wp=2u
xa3p alp alo dn dnb vdd vss tgate wn=1u wp=2u
xa2n aln alo dp dpb vdd vss tgate wn=1u wp=2u
xa3n aln ahi dn dnb vdd vss tgate wn=1u wp=2u
xa4p arp g1a vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xa4n arn g1a vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xa5p arp g2a sumn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xa5n arn g2a sump vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* reset
xr1 sump vcmi rs rsb vdd vss tgate wn=4u wp=8u
xr2 sumn vcmi rs rsb vdd vss tgate wn=4u wp=8u
xr3 outp vcmo rs rsb vdd vss tgate wn=4u wp=8u
xr4 outn vcmo rs rsb vdd vss tgate wn=4u wp=8u

* wire loads
xwsp sump vss cparasitic c=10f
xwsn sumn vss cparasitic c=10f
xwop outp vss cparasitic c=15f
xwon outn vss cparasitic c=15f
.ends scnet2

.subckt integrator1 sp sn hi lo ap an ahi alo outp outn ibias
+ p1 p1b p1a p1ab p2 p2b p2a p2ab dp dpb dn dnb rs rsb vcmo vdd vss
xcore sump sumn outp outn vcmi ibias p1 p1b p2 p2b rs rsb vcmo vdd vss ota_core
xnet sp sn hi lo ap an ahi alo outp outn sump sumn vcmi vcmo
+ p1 p1b p1a p1ab p2 p2b p2a p2ab dp dpb dn dnb rs rsb gsp gsn g1a g2a vdd vss scnet1

* boosted gates
xref ibias boost vcmb vdd vss boostref
xgsp gsp sp p1 p1b boost vss bootgate cbw=12u wt=3u wc=3u
xgsn gsn sn p1 p1b boost vss bootgate cbw=12u wt=3u wc=3u
xg1a g1a vcmb p1a p1ab boost vss bootgate cbw=16u wt=4u wc=4u
xg2a g2a vcmb p2a p2ab boost vss bootgate cbw=16u wt=4u wc=4u
.ends integrator1

.subckt integrator2 sp sn hi lo ap an ahi alo outp outn ibias
+ p1 p1b p1a p1ab p2 p2b p2a p2ab dp dpb dn dnb rs rsb vcmo vdd vss
xcore sump sumn outp outn vcmi ibias p1 p1b p2 p2b rs rsb vcmo vdd vss ota_core
xnet sp sn hi lo ap an ahi alo outp outn sump sumn vcmi vcmo
+ p1 p1b p1a p1ab p2 p2b p2a p2ab dp dpb dn dnb rs rsb gsp gsn g1a g2a vdd vss scnet2

* boosted gates
xref ibias boost vcmb vdd vss boostref
xgsp gsp sp p1 p1b boost vss bootgate cbw=10u wt=3u wc=3u
xgsn gsn sn p1 p1b boost vss bootgate cbw=10u wt=3u wc=3u
xg1a g1a vcmb p1a p1ab boost vss bootgate cbw=16u wt=4u wc=4u
xg2a g2a vcmb p2a p2ab boost vss bootgate cbw=18u wt=4u wc=4u
.ends integrator2
