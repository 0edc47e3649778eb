* captap ota: folded cascode, class-A output stage, resistive CMFB
.subckt ota vdd vss inp inn outp outn senp senn cms cmi vbtail vbcasp vbcasn vbout vbload vbn vbnc vcm

* tail, 30 units of the vbtail reference (150 uA)
* wide for a low Vdsat: the pair sits at vr + |Vgs| at ss_cold
xmt tail vbtail vdd vdd sg13_lv_pmos w=6u l=1u m=30

* input pair, bulk to source, weak inversion for headroom and gm
* four fingers each, for the common-centroid rows of the layout
xm1 fp inp tail tail sg13_lv_pmos w=14u l=0.25u m=4
xm2 fn inn tail tail sg13_lv_pmos w=14u l=0.25u m=4

* folding sinks, fixed part (100 uA)
* kept well below the largest top current, so that an output stuck high
* (input pair cut off) always recovers
xmfp fp vbout vss vss sg13_lv_nmos w=4u l=1u m=20
xmfn fn vbout vss vss sg13_lv_nmos w=4u l=1u m=20

* folding sinks, CMFB part (80 uA)
* short devices keep the mirror pole well above the CM crossover
xmgp fp cmn vss vss sg13_lv_nmos w=4u l=0.25u m=4
xmgn fn cmn vss vss sg13_lv_nmos w=4u l=0.25u m=4

* cascodes, wide for a low Vdsat at ss_hot
xmcnp op vbcasn fp vss sg13_lv_nmos w=15u l=0.5u m=2
xmcnn on vbcasn fn vss sg13_lv_nmos w=15u l=0.5u m=2
xmcpp op vbcasp tp vdd sg13_lv_pmos w=20u l=0.5u m=2
xmcpn on vbcasp tn vdd sg13_lv_pmos w=20u l=0.5u m=2

* top sources (110 uA), set by the CMFB
* the ratios to the CMFB sinks balance the CMFB pair at vcm
xmsp tp cmd vdd vdd sg13_lv_pmos w=2u l=0.25u m=11
xmsn tn cmd vdd vdd sg13_lv_pmos w=2u l=0.25u m=11

* output drivers, 0.3 to 0.55 mA over the codes
xmop outp op vdd vdd sg13_lv_pmos w=5u l=0.25u m=20
xmon outn on vdd vdd sg13_lv_pmos w=5u l=0.25u m=20

* output loads (350 uA)
* sized for the falling slew into 2 pF, not for the 70 uA DC sink
xmlp outp vbload vss vss sg13_lv_nmos w=4u l=1u m=70
xmln outn vbload vss vss sg13_lv_nmos w=4u l=1u m=70

* Miller compensation, 1.5 pF with a 1.2 kOhm nulling resistor
* The resistor is a compromise between corners. Longer, its zero falls below
* crossover at ss_cold and leaves a slow tail in the step. Shorter, the falling
* output overshoots at ss_hot.
* two units each, because the kit's cap_cmim is at most 30 um a side
xccp op zp cap_cmim w=25.6u l=20u m=2
xrzp zp outp vss rppd w=1u l=4.5u
xccn on zn cap_cmim w=25.6u l=20u m=2
xrzn zn outn vss rppd w=1u l=4.5u

* CM sense, 100 kOhm each to keep the output stage gain, with lead
* capacitors for the CM loop
* The outer ends are ports, joined to the outputs in tia, so that the loop
* bench can break the common-mode loop at the outputs, where every path passes.
xrsp senp cms vss rppd w=0.5u l=190u
xrsn senn cms vss rppd w=0.5u l=190u
xcsp senp cms cap_cmim w=8u l=8u
xcsn senn cms cap_cmim w=8u l=8u

* CMFB amplifier
* an NMOS pair, because a PMOS pair at vcm has no headroom at ss_cold
xmct ct vbout vss vss sg13_lv_nmos w=4u l=1u m=8
xmc1 cmd cmi ct vss sg13_lv_nmos w=10u l=0.5u
xmc2 cmx vcm ct vss sg13_lv_nmos w=10u l=0.5u
xmcd cmd cmd vdd vdd sg13_lv_pmos w=2u l=0.25u m=2
xmcx cmx cmx vdd vdd sg13_lv_pmos w=2u l=0.25u m=2
xmcm cmn cmx vdd vdd sg13_lv_pmos w=2u l=0.25u m=2
xmcn cmn cmn vss vss sg13_lv_nmos w=4u l=0.25u

* input common-mode sinks, 0.75 of the tap current (188 uA each)
* l=4u instead of the unit's 8u, width set by simulation
* the cascode is dense to keep its drain capacitance off the summing node
xmkp kp vbn vss vss sg13_lv_nmos w=8u l=4u m=45
xmkn kn vbn vss vss sg13_lv_nmos w=8u l=4u m=45
xmkcp inp vbnc kp vss sg13_lv_nmos w=20u l=0.3u m=6
xmkcn inn vbnc kn vss sg13_lv_nmos w=20u l=0.3u m=6
.ends ota
