* V-to-I bias generator with 4-bit trim

* Mirror groups are multi-finger devices of 0.5 um fingers, each finger one unit of 1/64 of the
* reference current, with a source switch of the same finger count, so every group drops the same
* 0.6 mV across its switch. l=4u keeps each output within 0.2 % per 100 mV of drain voltage.

* 56 fixed units plus 8, 4, 2, 1 switched units
.subckt bias_output g d en3 en2 en1 en0 vdd vss
xsf sf vss vdd vdd sg13_lv_pmos w=28u l=0.13u ng=56 ad=5.32p as=5.47p pd=49.28u ps=50.88u
xmf d g sf vdd sg13_lv_pmos w=28u l=4u ng=56 ad=5.32p as=5.47p pd=49.28u ps=50.88u
xs3 s3 en3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=8 ad=0.76p as=0.91p pd=7.04u ps=8.64u
xm3 d g s3 vdd sg13_lv_pmos w=4u l=4u ng=8 ad=0.76p as=0.91p pd=7.04u ps=8.64u
xs2 s2 en2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u
xm2 d g s2 vdd sg13_lv_pmos w=2u l=4u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u
xs1 s1 en1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u
xm1 d g s1 vdd sg13_lv_pmos w=1u l=4u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u
xs0 s0 en0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm0 d g s0 vdd sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends bias_output

* error amplifier, vres on the diode side so the loop is negative
.subckt bias_amp vbg vres out vbn vdd vss
* 8 um2 each for a small offset against 0.6 V; 0.6 uA each puts them in weak inversion
xm1 mirror vres tail vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm2 out vbg tail vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* Twice the W/L that would match the pass device's density, on the same 8 um2 of gate. The tail
* copies the output current and grows as the pass gate falls; this diode stays far enough above
* the tail node that xm1 keeps steering, so the loop has no second, high-current operating point.
* It sits 35 to 50 mV above the pass gate: -0.8 to -3.1 mV of systematic offset, which trim removes.
xm3 mirror mirror vdd vdd sg13_lv_pmos w=2.8u l=2.8u ng=1 ad=0.952p as=0.952p pd=6.28u ps=6.28u
xm4 out mirror vdd vdd sg13_lv_pmos w=2.8u l=2.8u ng=1 ad=0.952p as=0.952p pd=6.28u ps=6.28u
* copies the 1.25 uA of vbn; l=2u for a steady tail with 0.3 to 0.5 V across it
xm5 tail vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends bias_amp

* pass device, resistor, tail bias, start-up, trim decode and outputs
.subckt bias_mirror pgate vres vbn trim3 trim2 trim1 trim0 iota1 iota2 imon vdd vss

* trim decode, active-low unit enables
* static levels only, so minimum devices
xn3 en3 trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp3 en3 trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn2 en2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp2 en2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn1 en1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp1 en1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn0 en0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp0 en0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* pass device, 64 units
xps ps vss vdd vdd sg13_lv_pmos w=32u l=0.13u ng=64 ad=6.08p as=6.23p pd=56.32u ps=57.92u
xpass vres pgate ps vdd sg13_lv_pmos w=32u l=4u ng=64 ad=6.08p as=6.23p pd=56.32u ps=57.92u

* about 232 squares with bends and heads give 60 kohm, 10 uA at 0.6 V
xr vres vss vss rppd w=1u l=37.8u b=5

* tail bias, 8 units (1.25 uA) into a diode
xts ts vss vdd vdd sg13_lv_pmos w=4u l=0.13u ng=8 ad=0.76p as=0.91p pd=7.04u ps=8.64u
xtail vbn pgate ts vdd sg13_lv_pmos w=4u l=4u ng=8 ad=0.76p as=0.91p pd=7.04u ps=8.64u
* same size as xm5, so the tail also carries 1.25 uA
xm6 vbn vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* start-up
* once vbn carries current, xs1 can sink 1.25 uA and holds sense within about 10 mV of vss
xs1 sense vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* weak pull-up, 0.07 to 0.25 uA across the corners
xs2 sense vss vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* The source sits on vres, so once running Vgs is about -0.6 V and the leakage is gone.
* Small and long so the amplifier overrides it while sense falls.
xs3 pgate sense vres vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* outputs
xo1 pgate iota1 en3 en2 en1 en0 vdd vss bias_output
xo2 pgate iota2 en3 en2 en1 en0 vdd vss bias_output
xo3 pgate imon en3 en2 en1 en0 vdd vss bias_output

* wire loads
xw1 pgate vss cparasitic c=50f
xw2 vres vss cparasitic c=20f
xw3 vbn vss cparasitic c=10f
.ends bias_mirror

.subckt bias vbg trim3 trim2 trim1 trim0 iota1 iota2 imon vdd vss
xamp vbg vres pgate vbn vdd vss bias_amp
xmirror pgate vres vbn trim3 trim2 trim1 trim0 iota1 iota2 imon vdd vss bias_mirror
.ends bias
