KINOTA OTA core loop gain in both phases of both integrators
.include cells/ota_core.spice
.include cells/integrator.spice

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
vhi hi 0 {vdd}
vlo lo 0 0
* a boosted gate that is on sits about 0.9 V above the common mode, as its bootstrap leaves it
vgon gon 0 {vcm+0.9}
vinp vinps 0 {vcm}
rinp vinps vinp 50
vinn vinns 0 {vcm}
rinn vinns vinn 50

* Each network is broken at the OTA output. Run 1 injects a differential voltage in series,
* run 2 a differential current into the OTA side; Middlebrook's double injection combines them.
.param inject=1

* network a: first integrator, phase 2 (integrating, bit 1)
iba vdd iba 10u
xcorea suma_p suma_n oa_p oa_n vcmia iba lo hi hi lo lo hi vcm vdd 0 ota_core
vpa_p ya_p oa_p dc 0 ac {inject}
vpa_n ya_n oa_n dc 0 ac {-inject}
ipa_p 0 oa_p dc 0 ac {1-inject}
ipa_n 0 oa_n dc 0 ac {inject-1}
xneta vinp vinn vrefp vrefn vcm vcm vcm vcm ya_p ya_n suma_p suma_n vcmia vcm
+ lo hi lo hi hi lo hi lo hi lo lo hi lo hi lo lo lo gon vdd 0 scnet1
xcla_p ya_p 0 cap_cmim w=25.77u l=25.77u
xcla_n ya_n 0 cap_cmim w=25.77u l=25.77u
xsa_p ya_p na_p lo hi vdd 0 tgate
xsa_n ya_n na_n lo hi vdd 0 tgate
xca_p na_p 0 cap_cmim w=11.49u l=11.49u
xca_n na_n 0 cap_cmim w=11.49u l=11.49u

* network b: first integrator, phase 1 (holding, second integrator sampling x1)
ibb vdd ibb 10u
xcoreb sumb_p sumb_n ob_p ob_n vcmib ibb hi lo lo hi lo hi vcm vdd 0 ota_core
vpb_p yb_p ob_p dc 0 ac {inject}
vpb_n yb_n ob_n dc 0 ac {-inject}
ipb_p 0 ob_p dc 0 ac {1-inject}
ipb_n 0 ob_n dc 0 ac {inject-1}
xnetb vinp vinn vrefp vrefn vcm vcm vcm vcm yb_p yb_n sumb_p sumb_n vcmib vcm
+ hi lo hi lo lo hi lo hi lo hi lo hi lo hi gon gon gon lo vdd 0 scnet1
xclb_p yb_p 0 cap_cmim w=25.77u l=25.77u
xclb_n yb_n 0 cap_cmim w=25.77u l=25.77u
xsb_p yb_p nb_p hi lo vdd 0 tgate
xsb_n yb_n nb_n hi lo vdd 0 tgate
xcb_p nb_p rb_p cap_cmim w=11.49u l=11.49u
xcb_n nb_n rb_n cap_cmim w=11.49u l=11.49u
xrb_p rb_p vcm hi lo vdd 0 tgate
xrb_n rb_n vcm hi lo vdd 0 tgate

* network c: second integrator, phase 2 (integrating, bit 1)
ibc vdd ibc 10u
xcorec sumc_p sumc_n oc_p oc_n vcmic ibc lo hi hi lo lo hi vcm vdd 0 ota_core
vpc_p yc_p oc_p dc 0 ac {inject}
vpc_n yc_n oc_n dc 0 ac {-inject}
ipc_p 0 oc_p dc 0 ac {1-inject}
ipc_n 0 oc_n dc 0 ac {inject-1}
xnetc vcm vcm vcm vcm vcm vcm vrefp vrefn yc_p yc_n sumc_p sumc_n vcmic vcm
+ lo hi lo hi hi lo hi lo hi lo lo hi lo hi lo lo lo gon vdd 0 scnet2
xcmpc yc_p yc_n lo qc qbc vdd 0 comparator
xsc_p yc_n nc_p lo hi vdd 0 tgate wn=0.3u wp=0.6u
xsc_n yc_p nc_n lo hi vdd 0 tgate wn=0.3u wp=0.6u
xcc_p nc_p 0 cap_cmim w=2.18u l=2.18u
xcc_n nc_n 0 cap_cmim w=2.18u l=2.18u

* network d: second integrator, phase 1 (holding, comparator deciding, Cr sampling x2)
ibd vdd ibd 10u
xcored sumd_p sumd_n od_p od_n vcmid ibd hi lo lo hi lo hi vcm vdd 0 ota_core
vpd_p yd_p od_p dc 0 ac {inject}
vpd_n yd_n od_n dc 0 ac {-inject}
ipd_p 0 od_p dc 0 ac {1-inject}
ipd_n 0 od_n dc 0 ac {inject-1}
xnetd vcm vcm vcm vcm vcm vcm vrefp vrefn yd_p yd_n sumd_p sumd_n vcmid vcm
+ hi lo hi lo lo hi lo hi lo hi lo hi lo hi gon gon gon lo vdd 0 scnet2
xcmpd yd_p yd_n lo qd qbd vdd 0 comparator
xsd_p yd_n nd_p hi lo vdd 0 tgate wn=0.3u wp=0.6u
xsd_n yd_p nd_n hi lo vdd 0 tgate wn=0.3u wp=0.6u
xcd_p nd_p rd_p cap_cmim w=2.18u l=2.18u
xcd_n nd_n rd_n cap_cmim w=2.18u l=2.18u
xrd_p rd_p vcm hi lo vdd 0 tgate wn=0.3u wp=0.6u
xrd_n rd_n vcm hi lo vdd 0 tgate wn=0.3u wp=0.6u

* steady state of each SC CMFB as in ota_dc; the summing nodes take vcmi through 1 GH
rma_p ya_p ma 10G
rma_n ya_n ma 10G
ecma xcorea.cmc 0 vol='v(ma) - v(vcm) + v(xcorea.vbref)'
lsa_p vcmia suma_p 1G
lsa_n vcmia suma_n 1G
rmb_p yb_p mb 10G
rmb_n yb_n mb 10G
ecmb xcoreb.cmc 0 vol='v(mb) - v(vcm) + v(xcoreb.vbref)'
lsb_p vcmib sumb_p 1G
lsb_n vcmib sumb_n 1G
rmc_p yc_p mc 10G
rmc_n yc_n mc 10G
ecmc xcorec.cmc 0 vol='v(mc) - v(vcm) + v(xcorec.vbref)'
lsc_p vcmic sumc_p 1G
lsc_n vcmic sumc_n 1G
rmd_p yd_p md 10G
rmd_n yd_n md 10G
ecmd xcored.cmc 0 vol='v(md) - v(vcm) + v(xcored.vbref)'
lsd_p vcmid sumd_p 1G
lsd_n vcmid sumd_n 1G

* Starting guesses near the tt operating point, with the PMOS side taken from vdd. The four cores
* together miss their operating point at some corners without them, and ngspice then falls back to
* a transient one that leaves each core in a different, unsettled state.
.nodeset v(oa_p)=0.61 v(oa_n)=0.61 v(suma_p)=0.55 v(suma_n)=0.55
+ v(xcorea.gn1)=0.78 v(xcorea.gn2)=0.78 v(xcorea.xn1)=0.29 v(xcorea.xn2)=0.29 v(xcorea.gp1)={vdd-0.64} v(xcorea.gp2)={vdd-0.64}
+ v(xcorea.xp1)={vdd-0.2} v(xcorea.xp2)={vdd-0.2} v(xcorea.cmc)={vdd-0.44}
.nodeset v(ob_p)=0.61 v(ob_n)=0.61 v(sumb_p)=0.55 v(sumb_n)=0.55
+ v(xcoreb.gn1)=0.78 v(xcoreb.gn2)=0.78 v(xcoreb.xn1)=0.29 v(xcoreb.xn2)=0.29 v(xcoreb.gp1)={vdd-0.64} v(xcoreb.gp2)={vdd-0.64}
+ v(xcoreb.xp1)={vdd-0.2} v(xcoreb.xp2)={vdd-0.2} v(xcoreb.cmc)={vdd-0.44}
.nodeset v(oc_p)=0.61 v(oc_n)=0.61 v(sumc_p)=0.55 v(sumc_n)=0.55
+ v(xcorec.gn1)=0.78 v(xcorec.gn2)=0.78 v(xcorec.xn1)=0.29 v(xcorec.xn2)=0.29 v(xcorec.gp1)={vdd-0.64} v(xcorec.gp2)={vdd-0.64}
+ v(xcorec.xp1)={vdd-0.2} v(xcorec.xp2)={vdd-0.2} v(xcorec.cmc)={vdd-0.44}
.nodeset v(od_p)=0.61 v(od_n)=0.61 v(sumd_p)=0.55 v(sumd_n)=0.55
+ v(xcored.gn1)=0.78 v(xcored.gn2)=0.78 v(xcored.xn1)=0.29 v(xcored.xn2)=0.29 v(xcored.gp1)={vdd-0.64} v(xcored.gp2)={vdd-0.64}
+ v(xcored.xp1)={vdd-0.2} v(xcored.xp2)={vdd-0.2} v(xcored.cmc)={vdd-0.44}

.control
set num_threads=1
let lowest = 180

* operating point check: a core off its operating point gives no margin
op
let settled = 1
foreach net a b c d
  let outcm = (v(o{$net}_p) + v(o{$net}_n))/2 - v(vcm)
  let outdiff = v(o{$net}_p) - v(o{$net}_n)
  let tailv = v(xcore{$net}.tail)
  echo "network $net operating point: output cm $&outcm V from vcm, differential $&outdiff V, tail $&tailv V"
  if abs(outcm) > 0.06 | abs(outdiff) > 0.005 | tailv < 0.08
    let settled = 0
  end
end
if settled = 0
  echo "operating point not settled, no phase margin given"
else
  alterparam inject=1
  reset
  ac dec 20 1k 10g
  alterparam inject=0
  reset
  ac dec 20 1k 10g
  foreach net a b c d
    let tv = -(ac1.v(o{$net}_p) - ac1.v(o{$net}_n)) / (ac1.v(y{$net}_p) - ac1.v(y{$net}_n))
    let ib = -(i(vp{$net}_p) - i(vp{$net}_n))
    let ti = -(ib - 2) / ib
    let loop = (tv*ti - 1) / (tv + ti + 2)
    let mag = db(loop)
    let phase = 180/pi*cph(loop)
    meas ac crossing when mag=0
    meas ac margin find phase when mag=0
    let pm = 180 + margin
    let dc = mag[0]
    echo "network $net: dc loop gain $&dc dB, crossover $&crossing Hz, phase margin $&pm deg"
    if pm < const.lowest
      let const.lowest = pm
    end
  end
  let lowest = const.lowest
  echo "pm_deg = $&lowest"
end
.endc
.end
