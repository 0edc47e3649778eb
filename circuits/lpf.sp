* captap lpf: second-order MFB reconstruction stage with a waveform mode
.subckt lpf vdd vss inp inn outp outn fbp fbn wide vcm vbtail vbout

* mode line complement
xmwp wideb wide vdd vdd sg13_lv_pmos w=2u l=0.13u
xmwn wideb wide vss vss sg13_lv_nmos w=1u l=0.13u

* MFB network, R 14.4 kOhm, r = R/12, single-ended C1 = 8 C2
* The small-r solution for Q = 0.71 at n = 8 keeps C2 small, so the outputs
* carry less load and the larger C1 shunts the feedthrough to the outputs.
* rppd units of 7.2 kOhm. R is two units in series and r six in parallel, so
* r/R holds whatever the sheet.
xrinn1 inp ain vss rppd w=2u l=55.4u
xrinn2 ain xn vss rppd w=2u l=55.4u
xrfbn1 xn bfn vss rppd w=2u l=55.4u
xrfbn2 bfn fbn vss rppd w=2u l=55.4u
xrgn xn gn vss rppd w=2u l=55.4u m=6
xrinp1 inn aip vss rppd w=2u l=55.4u
xrinp2 aip xp vss rppd w=2u l=55.4u
xrfbp1 xp bfp vss rppd w=2u l=55.4u
xrfbp2 bfp fbp vss rppd w=2u l=55.4u
xrgp xp gp vss rppd w=2u l=55.4u m=6

* C2, 24 units a side: 5 always in, 19 switched at the virtual ground
* The always-in parts of C2 and C1 are sized off the unit, so the waveform
* mode runs at Q near 0.9 and its corner moves less with the amplifier's
* speed. They center the corner in 1.6 to 2.5 MHz over the RC corners.
xc2wn fbn gn cap_cmim w=30u l=31.65u m=5
xc2sn fbn sn cap_cmim w=30u l=30u m=19
xc2wp fbp gp cap_cmim w=30u l=31.65u m=5
xc2sp fbp sp cap_cmim w=30u l=30u m=19

* C1 between xp and xn, 96 units: 15.2 always in, 81.7 switched at both plates
* Each part is split in two halves of opposite orientation, so that both
* sides see the same bottom-plate capacitance.
xc1wa xp xn cap_cmim w=30u l=22.7u m=10
xc1wb xn xp cap_cmim w=30u l=22.7u m=10
xc1sa s1p s1n cap_cmim w=30u l=32.25u m=38
xc1sb s1n s1p cap_cmim w=30u l=32.25u m=38

* capacitor switches, on in the audio mode
* 1.2 mm each for at most 20 Ohm at ss_cold, where the gate sees only
* vdd - vcm = 0.63 V
xmsn sn wideb gn vss sg13_lv_nmos w=10u l=0.13u m=120
xmsp sp wideb gp vss sg13_lv_nmos w=10u l=0.13u m=120
xm1n s1n wideb xn vss sg13_lv_nmos w=10u l=0.13u m=120
xm1p s1p wideb xp vss sg13_lv_nmos w=10u l=0.13u m=120

* holds, on in the waveform mode
* Deliberately weak (tens of kOhm): the C2 parts still hang on the outputs,
* and a strong hold would load them with 26 pF. Above 100 kHz the held plate
* follows the output, and its DC stays at vcm.
xmhn sn wide vcm vss sg13_lv_nmos w=0.5u l=4u
xmhp sp wide vcm vss sg13_lv_nmos w=0.5u l=4u
xmh1n s1n wide vcm vss sg13_lv_nmos w=0.5u l=4u
xmh1p s1p wide vcm vss sg13_lv_nmos w=0.5u l=4u

* local reference, 5 uA from vbout into a wide diode
* The tail keeps only vdd - vcm - |Vgs| (0.13 V at ss_cold), too little for
* the vbtail finger. Fingers of W/L 20 run in weak inversion instead.
xmrs vbl vbout vss vss sg13_lv_nmos w=4u l=1u
xmrd vbl vbl vdd vdd sg13_lv_pmos w=20u l=1u

* input pair, PMOS in deep weak inversion, cascoded
* The virtual grounds sit at vcm, so the pair's source is fixed and a
* telescopic stage fits. 320 um2 a side sets most of the stage's flicker
* noise. 480 um2 left the differential loop at ff_cold without margin,
* through the gate capacitance on the virtual grounds.
* The tail is 6 units, of which the CMFB sink below takes about 2.
xmt tail vbl vdd vdd sg13_lv_pmos w=20u l=1u m=6
xm1 sdn gp tail tail sg13_lv_pmos w=20u l=2u m=8
xm2 sdp gn tail tail sg13_lv_pmos w=20u l=2u m=8
xmcpn dn vbcp sdn vdd sg13_lv_pmos w=20u l=0.5u m=2
xmcpp dp vbcp sdp vdd sg13_lv_pmos w=20u l=0.5u m=2

* start-up path, off in normal operation
* With the outputs near vdd the virtual grounds rise and cut the pair off,
* the loads hold dn and dp at ground and the output sources hold the outputs
* up. These two take the tail current whenever the pair's gates rise above
* vbl and hand it to the cascodes, which lifts dn and dp. They must carry
* more than the loads with the tail near vdd, hence W/L 320. In normal
* operation their gates sit 0.1 to 0.35 V above the pair's, and they leak
* below 1 uA (at the ss corners).
* Their gates see vbl through a low-pass. Tied to vbl directly, their drain
* capacitance couples the cascodes' sources into every source on vbl, and
* the opened CM loop has a right-half-plane pole in the waveform mode.
xmsun sdn sg tail tail sg13_lv_pmos w=10u l=0.5u m=16
xmsup sdp sg tail tail sg13_lv_pmos w=10u l=0.5u m=16
xrsg vbl sg vss rppd w=0.5u l=380u
xcsg vdd sg cap_cmim w=20u l=20u

* PMOS cascode gate, from a replica of the pair on vcm
* The narrow diode's |Vgs| exceeds the cascodes' by the pair's Vds (0.13 V),
* and both follow vcm.
xmrt tr vbl vdd vdd sg13_lv_pmos w=20u l=1u m=2
xmrp vss vcm tr tr sg13_lv_pmos w=20u l=2u m=3
xmrb vbcp vbcp tr vdd sg13_lv_pmos w=2u l=1u
xmrc vbcp vbout vss vss sg13_lv_nmos w=4u l=1u

* first stage loads, fixed, 15/8 of a reference unit a side
* Large units in weak inversion keep the loads' flicker noise near a third of
* the pair's. Each mirror is built of one unit size, because the kit's NMOS
* at 8 um and 16 um width differs by up to 50% in current at the same bias.
xmfr vbf vbl vdd vdd sg13_lv_pmos w=20u l=1u
xmfd vbf vbf vss vss sg13_lv_nmos w=16u l=4u m=8
xmln kn vbf vss vss sg13_lv_nmos w=16u l=4u m=15
xmlp kp vbf vss vss sg13_lv_nmos w=16u l=4u m=15

* CMFB sink on the tail, 4 units of the CMFB diode, cascoded
* Acting on the tail keeps the CMFB devices' noise common-mode. The cascode's
* gate comes from its own diode, so the sink's drain sits near cn and the
* mirror holds its ratio over corners. A cascode gate on vcm lets a stage
* whose inputs sit on vcm start with its outputs at ground.
xmsk skd cn vss vss sg13_lv_nmos w=8u l=2u m=4
xmsc tail sbias skd vss sg13_lv_nmos w=8u l=1u m=4
xmsr sbias vbl vdd vdd sg13_lv_pmos w=20u l=1u
xmsd sbias sbias vss vss sg13_lv_nmos w=2u l=3.5u

* regulated NMOS cascodes
* The kit's NMOS keeps gm/gds near 20 at 0.2 to 0.3 V of Vds whatever its
* length, so a plain cascode held the first stage near 50 dB. Each cascode's
* gate comes from a small common-source stage on its own source, which also
* holds the loads' Vds at 0.15 to 0.28 V.
* Each booster runs on about 26 uA, so that the cascode's source stays
* resistive up to tens of MHz. With 2 uA it looked inductive there, and with
* Cc on it the stage oscillated between 20 and 90 MHz at a light pin load.
* At 13 uA the booster loop itself still rang near 100 MHz. Twelve fingers
* of xman keep the loads' Vds where it was with 2 uA, because the output
* common mode at ff_hot follows it closely (39 mV high with eight fingers).
xmkn dn rgn kn vss sg13_lv_nmos w=16u l=1u
xmkp dp rgp kp vss sg13_lv_nmos w=16u l=1u
xman rgn kn vss vss sg13_lv_nmos w=16u l=0.5u m=12
xmap rgp kp vss vss sg13_lv_nmos w=16u l=0.5u m=12
xmbn rgn vbl vdd vdd sg13_lv_pmos w=20u l=1u m=4
xmbp rgp vbl vdd vdd sg13_lv_pmos w=20u l=1u m=4

* output stage, push-pull across the two sides
* Each NMOS driver (6 units) takes its gate from its own side. Its PMOS driver
* mirrors (1:4) a 1-unit copy of the other side's NMOS driver. With the output
* common mode held, the two copies share the source F (10 uA fixed and about
* 4 uA from the CMFB), so a unit rests near 8 uA and an output can swing
* about 5 F of load current.
xmnp outp dp vss vss sg13_lv_nmos w=2u l=1u m=6
xmnn outn dn vss vss sg13_lv_nmos w=2u l=1u m=6
xmxp qp dn vss vss sg13_lv_nmos w=2u l=1u
xmxn qn dp vss vss sg13_lv_nmos w=2u l=1u
xmqp qp qp vdd vdd sg13_lv_pmos w=4u l=0.5u m=4
xmqn qn qn vdd vdd sg13_lv_pmos w=4u l=0.5u m=4
xmpp outp qp vdd vdd sg13_lv_pmos w=4u l=0.5u m=16
xmpn outn qn vdd vdd sg13_lv_pmos w=4u l=0.5u m=16
xmfp outp vbtail vdd vdd sg13_lv_pmos w=6u l=1u m=2
xmfn outn vbtail vdd vdd sg13_lv_pmos w=6u l=1u m=2
xmgfp outp cf vdd vdd sg13_lv_pmos w=6u l=1u
xmgfn outn cf vdd vdd sg13_lv_pmos w=6u l=1u

* compensation into the cascodes' sources, part switched out in the waveform mode
* Without the extra part the waveform mode's amplifier is faster, which keeps
* its loop gain up where r shunts the small C2. The switched plate is held
* at its cascode source through about 1 MOhm, so the mode change makes no step.
xccp kp outp cap_cmim w=30u l=22u
xccn kn outn cap_cmim w=30u l=22u
xcsp2 ksp outp cap_cmim w=30u l=30u
xcsn2 ksn outn cap_cmim w=30u l=30u
xmksp ksp wideb kp vss sg13_lv_nmos w=10u l=0.13u
xmksn ksn wideb kn vss sg13_lv_nmos w=10u l=0.13u
xmkhp ksp wide kp vss sg13_lv_nmos w=0.15u l=60u
xmkhn ksn wide kn vss sg13_lv_nmos w=0.15u l=60u

* CM sense, 100 kOhm each, with lead capacitors
xrsp fbp cms vss rppd w=0.5u l=190u
xrsn fbn cms vss rppd w=0.5u l=190u
xcsp fbp cms cap_cmim w=20u l=20u
xcsn fbn cms cap_cmim w=20u l=20u

* CMFB, degenerated PMOS pair into the sink's diode and the output sources
* The slow path sets the pair's share of the tail, the fast one part of F.
* The 60 kOhm resistors cut the loop's gain for its margin in the waveform
* mode at ss_hot. They leave the CMFB tail below 0.1 V at ss_cold.
xmct ct vbl vdd vdd sg13_lv_pmos w=20u l=1u
xrc1 ct c1 vss rppd w=0.5u l=60u
xrc2 ct c2 vss rppd w=0.5u l=60u
xmc1 cn cms c1 c1 sg13_lv_pmos w=20u l=1u m=2
xmc2 cx vcm c2 c2 sg13_lv_pmos w=20u l=1u m=2
xmcn cn cn vss vss sg13_lv_nmos w=8u l=2u
xmcx cx cx vss vss sg13_lv_nmos w=8u l=2u
xmcf cf cn vss vss sg13_lv_nmos w=8u l=2u
xmcd cf cf vdd vdd sg13_lv_pmos w=6u l=1u

* differential-mode capacitor between the first stage's outputs
* It holds the loop through Cc below the cascodes' pole when the pins carry
* little capacitance, and leaves the CM loop alone. More of it slows the
* amplifier, which moves the waveform corner and the 5 MHz attenuation.
xcdd dp dn cap_cmim w=18.4u l=18.4u

* output snubbers, 500 Ohm and 1.9 pF
* With almost nothing on the pins the CM loop came back above 0 dB at 140
* to 200 MHz, with 55 degrees at its second crossing at ss_cold. The
* resistor damps that resonance, and the loop then crosses 0 dB once.
xrsnp outp snp vss rppd w=2u l=3.85u
xrsnn outn snn vss rppd w=2u l=3.85u
xcsnp snp vss cap_cmim w=36u l=36u
xcsnn snn vss cap_cmim w=36u l=36u
.ends lpf
