* captap analog core: bias, six taps, transimpedance amplifier, calibration path
.subckt dac vdd vss iref clk d0 d1 d2 d3 d4 d5
+ cal0 cal1 cal2 cal3 cal4 cal5 ref0 ref1 ref2 int_rst cmp_en
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14
+ trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29
+ cmp outp outn

xbias vdd vss iref vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbcmp vr vcm bias

* taps 16:79:156:156:79:16
xtap0 vdd vss vbp vbpc clkt d0 cal0 trim0 trim1 trim2 trim3 trim4 sump sumn ical tap units=16
xtap1 vdd vss vbp vbpc clkt d1 cal1 trim5 trim6 trim7 trim8 trim9 sump sumn ical tap units=79
xtap2 vdd vss vbp vbpc clkt d2 cal2 trim10 trim11 trim12 trim13 trim14 sump sumn ical tap units=156
xtap3 vdd vss vbp vbpc clkt d3 cal3 trim15 trim16 trim17 trim18 trim19 sump sumn ical tap units=156
xtap4 vdd vss vbp vbpc clkt d4 cal4 trim20 trim21 trim22 trim23 trim24 sump sumn ical tap units=79
xtap5 vdd vss vbp vbpc clkt d5 cal5 trim25 trim26 trim27 trim28 trim29 sump sumn ical tap units=16

xtia vdd vss sump sumn outp outn outp outn cm cm vbtail vbcasp vbcasn vbout vbn vbnc vcm tia
xcalpath vdd vss ical vr int_rst ref0 ref1 ref2 vbn vbnc calpath
xcomparator vdd vss ical vr clkt cmp_en vbcmp cmp comparator

* wire loads
* the clock runs along the six taps and the comparator, about 150 um of Metal2
rclk clk clkt 20
cclk clkt vss 30f
* data and cal run from the logic along the tap row, about 100 um of Metal2
* each; without them a kit buffer drives a bare gate with a 30 ps edge
cd0 d0 vss 20f
cd1 d1 vss 20f
cd2 d2 vss 20f
cd3 d3 vss 20f
cd4 d4 vss 20f
cd5 d5 vss 20f
ccal0 cal0 vss 20f
ccal1 cal1 vss 20f
ccal2 cal2 vss 20f
ccal3 cal3 vss 20f
ccal4 cal4 vss 20f
ccal5 cal5 vss 20f
cint_rst int_rst vss 10f
ccmp_en cmp_en vss 10f
* the summing nodes run the length of the tap row to the amplifier
csump sump vss 25f
csumn sumn vss 25f
cical ical vss 10f
cvr vr vss 15f
cvcm vcm vss 10f
cvbp vbp vss 40f
cvbpc vbpc vss 40f
cvbn vbn vss 40f
cvbnc vbnc vss 40f
cvbtail vbtail vss 10f
cvbcasp vbcasp vss 10f
cvbcasn vbcasn vss 10f
cvbout vbout vss 10f
cvbcmp vbcmp vss 10f
.ends dac
