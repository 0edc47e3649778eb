* captap analog core: bias, six taps, transimpedance amplifier, calibration path
.subckt dac vdd vss iref clk d0 d1 d2 d3 d4 d5
+ cal0 cal1 cal2 cal3 cal4 cal5 ref0 ref1 ref2 int_rst cmp_en
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14
+ trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29
+ cmp outp outn vcm vbtail vbout

xbias vdd vss iref vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp vr vcm bias

* taps 16:79:156:156:79:16
xtap0 vdd vss vbp vbpc clkt d0 cal0 trim0 trim1 trim2 trim3 trim4 sump sumn ical tap units=16
xtap1 vdd vss vbp vbpc clkt d1 cal1 trim5 trim6 trim7 trim8 trim9 sump sumn ical tap units=79
xtap2 vdd vss vbp vbpc clkt d2 cal2 trim10 trim11 trim12 trim13 trim14 sump sumn ical tap units=156
xtap3 vdd vss vbp vbpc clkt d3 cal3 trim15 trim16 trim17 trim18 trim19 sump sumn ical tap units=156
xtap4 vdd vss vbp vbpc clkt d4 cal4 trim20 trim21 trim22 trim23 trim24 sump sumn ical tap units=79
xtap5 vdd vss vbp vbpc clkt d5 cal5 trim25 trim26 trim27 trim28 trim29 sump sumn ical tap units=16

xtia vdd vss sump sumn outp outn outp outn cm cm vbtail vbcasp vbcasn vbout vbload vbn vbnc vcm tia
xcalpath vdd vss ical vr int_rst ref0 ref1 ref2 vbn vbnc calpath
xcomparator vdd vss ical vr clkt cmp_en vbcmp cmp comparator

* wire loads, shared with the benches that hold the amplifier
xwires vss clk clkt d0 d1 d2 d3 d4 d5 cal0 cal1 cal2 cal3 cal4 cal5 int_rst cmp_en
+ sump sumn ical vr vcm vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp wires
.ends dac
