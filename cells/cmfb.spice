* Switched-capacitor common-mode feedback on the load gates
.subckt cmfb outp outn cmc vcmo vbref p1 p1b p2 p2b rs rsb vdd vss

* averaging capacitors
xccp outp cmc cap_cmim w=6.3u l=6.3u ; 60 fF
xccn outn cmc cap_cmim w=6.3u l=6.3u

* refresh capacitors, charged to vcmo - vbref in phase 1
xcsp ap bp cap_cmim w=3.65u l=3.65u ; 20 fF
xcsn an bn cap_cmim w=3.65u l=3.65u
xs1 ap vcmo p1 p1b vdd vss tgate wn=0.3u wp=0.6u
xs2 bp vbref p1 p1b vdd vss tgate wn=0.3u wp=0.6u
xs3 an vcmo p1 p1b vdd vss tgate wn=0.3u wp=0.6u
xs4 bn vbref p1 p1b vdd vss tgate wn=0.3u wp=0.6u
xs5 ap outp p2 p2b vdd vss tgate wn=0.3u wp=0.6u
xs6 bp cmc p2 p2b vdd vss tgate wn=0.3u wp=0.6u
xs7 an outn p2 p2b vdd vss tgate wn=0.3u wp=0.6u
xs8 bn cmc p2 p2b vdd vss tgate wn=0.3u wp=0.6u

* reset puts the load gates at their reference, because cmc has no DC path of its own
* 1.4/2.8 um so that cmc settles on vbref within the reset at ss_cold
xs9 cmc vbref rs rsb vdd vss tgate wn=1.4u wp=2.8u
.ends cmfb
