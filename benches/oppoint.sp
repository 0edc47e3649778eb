* captap oppoint: amplifier headroom at both full-scale codes

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp vr vcm bias

* amplifier, both loops closed as in dac
.include circuits/tia.sp
xtia vdd 0 sump sumn outp outn outp outn cm cm vbtail vbcasp vbcasn vbout vbload vbn vbnc vcm tia
cloadp outp 0 2p
cloadn outn 0 2p

* next stage
.include benches/stage_load.inc

* bits, set by the control block
vd0 d0s 0 0
vd1 d1s 0 0
vd2 d2s 0 0
vd3 d3s 0 0
vd4 d4s 0 0
vd5 d5s 0 0
.include benches/static_taps.inc

* replicas for Vdsat, same sizes as in ota.sp
* their terminals are set from the operating point, because device
* parameters inside the cells are not reachable once the tool renumbers them
vrs rsrc 0 0
vrgp rgp 0 0
vrdp rdp 0 0
xrepdrv rdp rgp rsrc rsrc sg13_lv_pmos w=5u l=0.25u m=20
vrgn rgn 0 0
vrdn rdn 0 0
xrepload rdn rgn 0 0 sg13_lv_nmos w=4u l=1u m=70
vrgt rgt 0 0
vrdt rdt 0 0
xreptail rdt rgt rsrc rsrc sg13_lv_pmos w=6u l=1u m=30

.control
* levels are kept in shell variables, because every op opens a new plot;
* each code appends one row to oppoint.dat
set wr_singlescale
set wr_vecnames
set appendwrite
set code = 0
repeat 2
  op
  let x = v(vdd)
  set vsup = "$&x"
  let x = v(xtia.xota.op)
  set vop = "$&x"
  let x = v(xtia.xota.on)
  set von = "$&x"
  let x = v(xtia.xota.tail)
  set vtl = "$&x"
  let x = v(vbout)
  set vbo = "$&x"
  let x = v(vbtail)
  set vbt = "$&x"
  let x = v(outp)
  set vo1 = "$&x"
  let x = v(outn)
  set vo2 = "$&x"

  * outp side driver and load, then the tail
  alter vrs dc=$vsup
  alter vrgp dc=$vop
  alter vrdp dc=$vo1
  alter vrgn dc=$vbo
  alter vrdn dc=$vo1
  alter vrgt dc=$vbt
  alter vrdt dc=$vtl
  op
  let x = @n.xrepdrv.nsg13_lv_pmos[vdss]
  set drvp = "$&x"
  let x = @n.xrepload.nsg13_lv_nmos[vdss]
  set loadp = "$&x"
  let x = @n.xreptail.nsg13_lv_pmos[vdss]
  set tailsat = "$&x"

  * outn side
  alter vrgp dc=$von
  alter vrdp dc=$vo2
  alter vrdn dc=$vo2
  op
  let code = $code
  let supply = $vsup
  let out_p = $vo1
  let out_n = $vo2
  let tail = $vtl
  let drive_vdsat_p = $drvp
  let load_vdsat_p = $loadp
  let drive_vdsat_n = @n.xrepdrv.nsg13_lv_pmos[vdss]
  let load_vdsat_n = @n.xrepload.nsg13_lv_nmos[vdss]
  let tail_vdsat = $tailsat
  wrdata oppoint.dat code supply out_p out_n tail drive_vdsat_p load_vdsat_p drive_vdsat_n load_vdsat_n tail_vdsat

  * second pass at 111111
  set code = 63
  alter vd0 dc=$vsup
  alter vd1 dc=$vsup
  alter vd2 dc=$vsup
  alter vd3 dc=$vsup
  alter vd4 dc=$vsup
  alter vd5 dc=$vsup
end
.endc
.end
