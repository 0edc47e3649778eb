* captap with its reconstruction stage: dac and lpf
.subckt dac_audio vdd vss iref clk d0 d1 d2 d3 d4 d5
+ cal0 cal1 cal2 cal3 cal4 cal5 ref0 ref1 ref2 int_rst cmp_en
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14
+ trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29
+ cmp outp outn wide aoutp aoutn

xdac vdd vss iref clk d0 d1 d2 d3 d4 d5 cal0 cal1 cal2 cal3 cal4 cal5 ref0 ref1 ref2 int_rst cmp_en
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14
+ trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29
+ cmp outp outn vcm vbtail vbout dac

* the stage's feedback ends (fbp, fbn) are joined to its outputs here, so that
* its loop bench can open both loops outside the cell
xlpf vdd vss outp outn aoutp aoutn aoutp aoutn wide vcm vbtail vbout lpf

* the stage sits beside the amplifier; about 60 um of Metal2 to its inputs
coutp outp vss 10f
coutn outn vss 10f
.ends dac_audio
