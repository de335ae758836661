* Bootstrapped gate driver for NMOS switches at mid-rail

.subckt bootgate g ref ck ckb boost vss cbw=12u wt=3u wr=1u wc=3u
* The capacitor charges to boost while ck is low and then stands on ref, so g sits about
* boost above ref. The PMOS at x have their well on x, the highest node in both phases.
xcb x y cap_cmim w={cbw} l={cbw}
xcharge boost g x x sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; has the whole off phase to refill x
xbottom y ckb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; y carries only the capacitor's bottom plate
xref y g ref vss sg13_lv_nmos w={wr} l=0.13u ng=1 ad={wr*0.34u} as={wr*0.34u} pd={2*(wr+0.34u)} ps={2*(wr+0.34u)}  ; lifts y to ref within the rise of g
xtop g p x x sg13_lv_pmos w={wt} l=0.13u ng=1 ad={wt*0.34u} as={wt*0.34u} pd={2*(wt+0.34u)} ps={2*(wt+0.34u)}  ; charges the switch gates in about 0.1 ns

* gate of xtop: follows y while ck is high, boost while it is low
xon p ck y vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; p is one gate
xhold p ck boost boost sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Pull-down of g, cascoded from boost rather than vdd, so that neither device sees more
* than 1.32 V while g stands up to 1.7 V
xcas g boost mid vss sg13_lv_nmos w={wc} l=0.13u ng=1 ad={wc*0.34u} as={wc*0.34u} pd={2*(wc+0.34u)} ps={2*(wc+0.34u)}  ; empties the gate group in about 0.15 ns
xoff mid ckb vss vss sg13_lv_nmos w={wc/2} l=0.13u ng=1 ad={wc*0.17u} as={wc*0.17u} pd={wc+0.68u} ps={wc+0.68u}  ; half of xcas, so mid does not run ahead of g

* well and wiring of x and g
xwx x vss cparasitic c=5f
xwg g vss cparasitic c=5f
.ends bootgate
