KINOTA OTA core input-referred offset in the first integrator's phase-2 network
.include cells/ota_core.spice

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
ib vdd ibias 10u

* clocks held in phase 2
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vrs rs 0 0
vrsb rsb 0 {vdd}
xcore sump sumn outp outn vcmi ibias p1 p1b p2 p2b rs rsb vcm vdd 0 ota_core

* integrator network: Cf1, Cs1 at vcm, CL1, next-stage Cs2
xcfp sumn outp cap_cmim w=44.67u l=44.67u
xcfn sump outn cap_cmim w=44.67u l=44.67u
xcsp vcm sumn cap_cmim w=14.09u l=14.09u
xcsn vcm sump cap_cmim w=14.09u l=14.09u
xclp outp 0 cap_cmim w=25.77u l=25.77u
xcln outn 0 cap_cmim w=25.77u l=25.77u
xc2p outp 0 cap_cmim w=11.49u l=11.49u
xc2n outn 0 cap_cmim w=11.49u l=11.49u

* steady state of the SC CMFB, as in the gain bench
rs1 outp mid 10G
rs2 outn mid 10G
ecm xcore.cmc 0 vol='v(mid) - v(vcm) + v(xcore.vbref)'

* DC servo on the summing nodes through 1 GH drives the differential output to zero, so the
* summing-node difference it needs is the offset
bsv sv 0 v='-20*(v(outp) - v(outn))'
bsp spd 0 v='v(vcmi) + 0.5*v(sv)'
bsn snd 0 v='v(vcmi) - 0.5*v(sv)'
lsp spd sump 1G
lsn snd sumn 1G

.control
set num_threads=1
op
let offset = (v(sump) - v(sumn))*1e3
let left = (v(outp) - v(outn))*1e3
echo "output left by the servo $&left mV"
echo "offset_mv = $&offset"
.endc
.end
