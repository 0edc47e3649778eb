* captap wires: estimated wire loads between the blocks of dac
.subckt wires vss clk clkt d0 d1 d2 d3 d4 d5 cal0 cal1 cal2 cal3 cal4 cal5 int_rst cmp_en
+ sump sumn ical vr vcm vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp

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

* bias lines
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
cvbload vbload vss 10f
cvbcmp vbcmp vss 10f
.ends wires
