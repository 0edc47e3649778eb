* captap tia: ota with rppd feedback and wire loads
.subckt tia vdd vss inp inn outp outn fbp fbn cms cmi vbtail vbcasp vbcasn vbout vbload vbn vbnc vcm
* fbp and fbn carry Rf, Cf and the CM sense; joined to the outputs in dac and
* opened by the loop bench
xota vdd vss inp inn outp outn fbp fbn cms cmi vbtail vbcasp vbcasn vbout vbload vbn vbnc vcm ota

* Rf crosses over (fbn to inp, fbp to inn), so current pushed into inp raises outp - outn
* Rf 1.6 kOhm, Cf 0.15 pF for phase margin
xrfp fbn inp vss rppd w=1u l=5.95u
xrfn fbp inn vss rppd w=1u l=5.95u
xcfp fbn inp cap_cmim w=10u l=10u
xcfn fbp inn cap_cmim w=10u l=10u

* wire loads, summing nodes
cwip inp vss 30f
cwin inn vss 30f

* wire loads, outputs
cwop outp vss 20f
cwon outn vss 20f
.ends tia
