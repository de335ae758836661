KINOTA device voltages of the boosted switches from discharged boost capacitors through reset release
.include cells/ota_core.spice
.include cells/integrator.spice
.include cells/kinota.spice

* The run starts from the operating point at full supply with both plates of every boost
* capacitor held at 0 V, which is where a power-up leaves them, and rst is released after four
* cycles as in mod_dc. A supply ramp would add only the bias generator's start-up
* (0.2 to 0.5 us at ss_cold), which bias_start covers, at many times the cost of this run.
.param tper=15.625n tedge=50p tgap=0.4n
vdd vdd 0 {vdd}
vph1 ph1s 0 pulse({vdd} 0 {tper/2-tgap-tedge} {tedge} {tedge} {tper/2+tgap-tedge} {tper})
vph2 ph2s 0 pulse(0 {vdd} {tper/2-tedge} {tedge} {tedge} {tper/2-tgap-tedge} {tper})
rph1 ph1s phi1 100
rph2 ph2s phi2 100
vrst rsts 0 pwl(0 {vdd} {4*tper} {vdd} {4*tper+tedge} 0)
rrst rsts rst 100

* input at +0.5 of full scale, the highest level the input switches sample
vinp vinps 0 {vcm + 0.15}
vinn vinns 0 {vcm - 0.15}
rinp vinps vinp 50
rinn vinns vinn 50
vrp vrps 0 {vrefp}
vrn vrns 0 {vrefn}
vcm vcms 0 {vcm}
vbg vbgs 0 {vbg}
rrp vrps vrefp 10
rrn vrns vrefn 10
rcm vcms vcm 10
rbg vbgs vbg 1k

xdut vinp vinn vrefp vrefn vcm vbg phi1 phi2 vdd 0 0 0 rst bit imon vdd 0 kinota
vimon tester 0 0.5
rimon imon tester 1k
xload bit 0 cap_cmim w=3.6u l=3.6u

* discharged boost capacitors
.ic v(xdut.xint1.xgsp.x)=0 v(xdut.xint1.xgsp.y)=0 v(xdut.xint1.xgsn.x)=0 v(xdut.xint1.xgsn.y)=0
.ic v(xdut.xint1.xg1a.x)=0 v(xdut.xint1.xg1a.y)=0 v(xdut.xint1.xg2a.x)=0 v(xdut.xint1.xg2a.y)=0
.ic v(xdut.xint2.xgsp.x)=0 v(xdut.xint2.xgsp.y)=0 v(xdut.xint2.xgsn.x)=0 v(xdut.xint2.xgsn.y)=0
.ic v(xdut.xint2.xg1a.x)=0 v(xdut.xint2.xg1a.y)=0 v(xdut.xint2.xg2a.x)=0 v(xdut.xint2.xg2a.y)=0

* Starting guesses from the OTA at tt, the PMOS side from vdd, and for the bias generator, as in
* ota_ac and loops. Without them gmin and source stepping fail at ss_cold.
.nodeset v(xdut.x1p)=0.61 v(xdut.x1n)=0.61 v(xdut.x2p)=0.61 v(xdut.x2n)=0.61
+ v(xdut.xint1.xcore.gn1)=0.78 v(xdut.xint1.xcore.gn2)=0.78 v(xdut.xint1.xcore.xn1)=0.29 v(xdut.xint1.xcore.xn2)=0.29
+ v(xdut.xint1.xcore.gp1)={vdd-0.64} v(xdut.xint1.xcore.gp2)={vdd-0.64} v(xdut.xint1.xcore.xp1)={vdd-0.2}
+ v(xdut.xint1.xcore.xp2)={vdd-0.2} v(xdut.xint1.xcore.cmc)={vdd-0.44}
+ v(xdut.xint2.xcore.gn1)=0.78 v(xdut.xint2.xcore.gn2)=0.78 v(xdut.xint2.xcore.xn1)=0.29 v(xdut.xint2.xcore.xn2)=0.29
+ v(xdut.xint2.xcore.gp1)={vdd-0.64} v(xdut.xint2.xcore.gp2)={vdd-0.64} v(xdut.xint2.xcore.xp1)={vdd-0.2}
+ v(xdut.xint2.xcore.xp2)={vdd-0.2} v(xdut.xint2.xcore.cmc)={vdd-0.44}
.nodeset v(xdut.xbias.vres)=0.6 v(xdut.xbias.pgate)={vdd-0.41} v(xdut.xbias.vbn)=0.28

.control
set num_threads=1
tran 50p 125n

* operating point check at t = 0
* In reset both integrators hold their outputs on vcm, each tail carries its core's current, vres
* sits on vbg and the comparator's latch holds a logic level. A failed operating point leaves no
* vectors or NaN, which never passes a check, and a run that misses any check prints no figures.
let passed = 0
foreach stage 1 2
  let outcm = (v(xdut.x{$stage}p)[0] + v(xdut.x{$stage}n)[0])/2 - v(vcm)[0]
  let outdiff = v(xdut.x{$stage}p)[0] - v(xdut.x{$stage}n)[0]
  let tailv = v(xdut.xint{$stage}.xcore.tail)[0]
  echo "integrator $stage operating point: output cm $&outcm V from vcm, differential $&outdiff V, tail $&tailv V"
  if abs(outcm) < 0.06 & abs(outdiff) < 0.04 & tailv > 0.08
    let passed = passed + 1
  end
end
let regulation = v(xdut.xbias.vres)[0] - v(vbg)[0]
let level = v(bit)[0]
echo "bias generator operating point: vres $&regulation V from vbg; bit at $&level V"
if abs(regulation) < 0.03
  let passed = passed + 1
end
if level < 0.1 | level > v(vdd)[0] - 0.1
  let passed = passed + 1
end

* elementwise larger of two waveforms
define larger(a, b) (a + b + abs(a - b))/2

* Bootstrap drivers, four words each: instance, gate net, reference, boost
* Taken are the terminal pairs that include x or the gate net, the two nodes that a boost
* capacitor lifts above the supply; gate to bulk is left out because the gate forms a channel
* whenever it is high. The pairs left out do not stay within the supply. At each rising edge of
* a driver's clock, xtop joins x to the gate net before xref has lifted the bottom plate y, so y
* falls below ground, as far as xbottom's drain junction lets it, and p falls with it through
* xon. Until xref lifts y, xon's gate-source and xhold's gate-drain voltage exceed 1.32 V, and
* max_device_v does not include them.
let worst = 0
let slot = 0
foreach word xdut.xint1.xgsp xdut.xint1.gsp vinp xdut.xint1.boost
+ xdut.xint1.xgsn xdut.xint1.gsn vinn xdut.xint1.boost
+ xdut.xint1.xg1a xdut.xint1.g1a xdut.xint1.vcmb xdut.xint1.boost
+ xdut.xint1.xg2a xdut.xint1.g2a xdut.xint1.vcmb xdut.xint1.boost
+ xdut.xint2.xgsp xdut.xint2.gsp xdut.x1p xdut.xint2.boost
+ xdut.xint2.xgsn xdut.xint2.gsn xdut.x1n xdut.xint2.boost
+ xdut.xint2.xg1a xdut.xint2.g1a xdut.xint2.vcmb xdut.xint2.boost
+ xdut.xint2.xg2a xdut.xint2.g2a xdut.xint2.vcmb xdut.xint2.boost
  if slot = 0
    set driver = $word
  end
  if slot = 1
    set gate = $word
  end
  if slot = 2
    set reference = $word
  end
  if slot = 3
    let g = v($gate)
    let x = v({$driver}.x)
    let y = v({$driver}.y)
    let p = v({$driver}.p)
    let m = v({$driver}.mid)
    let r = v($reference)
    let b = v($word)
    let across = abs(g - x)
    let across = larger(across, abs(b - g))
    let across = larger(across, abs(b - x))
    let across = larger(across, abs(y - g))
    let across = larger(across, abs(g - r))
    let across = larger(across, abs(g - p))
    let across = larger(across, abs(p - x))
    let across = larger(across, abs(g - m))
    let peak = vecmax(across)
    echo "$driver: $&peak V"
    if peak > worst
      let worst = peak
    end
    let slot = -1
  end
  let slot = slot + 1
end

* Boosted switches, three words each: drain, gate, source
let slot = 0
foreach word xdut.xint1.xnet.slp xdut.xint1.gsp vinp xdut.xint1.xnet.sln xdut.xint1.gsn vinn
+ xdut.xint1.xnet.srp xdut.xint1.g1a xdut.xint1.vcmi xdut.xint1.xnet.srn xdut.xint1.g1a xdut.xint1.vcmi
+ xdut.xint1.xnet.srp xdut.xint1.g2a xdut.xint1.sumn xdut.xint1.xnet.srn xdut.xint1.g2a xdut.xint1.sump
+ xdut.xint1.xnet.arp xdut.xint1.g1a xdut.xint1.vcmi xdut.xint1.xnet.arn xdut.xint1.g1a xdut.xint1.vcmi
+ xdut.xint1.xnet.arp xdut.xint1.g2a xdut.xint1.sumn xdut.xint1.xnet.arn xdut.xint1.g2a xdut.xint1.sump
+ xdut.xint2.xnet.slp xdut.xint2.gsp xdut.x1p xdut.xint2.xnet.sln xdut.xint2.gsn xdut.x1n
+ xdut.xint2.xnet.slp xdut.xint2.g2a vcm xdut.xint2.xnet.sln xdut.xint2.g2a vcm
+ xdut.xint2.xnet.srp xdut.xint2.g1a xdut.xint2.vcmi xdut.xint2.xnet.srn xdut.xint2.g1a xdut.xint2.vcmi
+ xdut.xint2.xnet.srp xdut.xint2.g2a xdut.xint2.sumn xdut.xint2.xnet.srn xdut.xint2.g2a xdut.xint2.sump
+ xdut.xint2.xnet.alp xdut.xint2.g1a vcm xdut.xint2.xnet.aln xdut.xint2.g1a vcm
+ xdut.xint2.xnet.arp xdut.xint2.g1a xdut.xint2.vcmi xdut.xint2.xnet.arn xdut.xint2.g1a xdut.xint2.vcmi
+ xdut.xint2.xnet.arp xdut.xint2.g2a xdut.xint2.sumn xdut.xint2.xnet.arn xdut.xint2.g2a xdut.xint2.sump
  if slot = 0
    set drain = $word
  end
  if slot = 1
    set gate = $word
  end
  if slot = 2
    let across = larger(abs(v($gate) - v($drain)), abs(v($gate) - v($word)))
    let across = larger(across, abs(v($drain) - v($word)))
    let peak = vecmax(across)
    if peak > worst
      let worst = peak
      echo "switch $drain $gate $word: $&peak V"
    end
    let slot = -1
  end
  let slot = slot + 1
end
if passed = 4
  echo "op_ok = 1"
  echo "max_device_v = $&worst"

  * boost levels when rst falls, so that a capacitor still charging shows up
  meas tran boost1_v find v(xdut.xint1.boost) at=62.5n
  meas tran boost2_v find v(xdut.xint2.boost) at=62.5n
else
  echo "operating point not settled, no figures given"
end
.endc
.end
