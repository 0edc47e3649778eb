* calibrate record: waveforms and the trim lines at the end of the run
.control
save v(outp) v(outn) v(clk) v(d0) v(rst_n) v(done) v(xdut.xdac.vr) v(vdd)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9)
+ v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18) v(trim19)
+ v(trim20) v(trim21) v(trim22) v(trim23) v(trim24) v(trim25) v(trim26) v(trim27) v(trim28) v(trim29)
run

let vout = v(outp) - v(outn)
let clock = v(clk)
let data = v(d0)
let reset = v(rst_n)
let vr = v(xdut.xdac.vr)
let done = v(done)
set wr_singlescale
set wr_vecnames
wrdata calibrate.dat vout clock data reset vr done

* trim lines at the end of the run
let last = length(time) - 1
print v(vdd)[last]
+ v(trim0)[last] v(trim1)[last] v(trim2)[last] v(trim3)[last] v(trim4)[last]
+ v(trim5)[last] v(trim6)[last] v(trim7)[last] v(trim8)[last] v(trim9)[last]
+ v(trim10)[last] v(trim11)[last] v(trim12)[last] v(trim13)[last] v(trim14)[last]
+ v(trim15)[last] v(trim16)[last] v(trim17)[last] v(trim18)[last] v(trim19)[last]
+ v(trim20)[last] v(trim21)[last] v(trim22)[last] v(trim23)[last] v(trim24)[last]
+ v(trim25)[last] v(trim26)[last] v(trim27)[last] v(trim28)[last] v(trim29)[last] > trim.txt
.endc
