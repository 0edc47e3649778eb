* captap lpf: second-order MFB reconstruction stage with a waveform mode
.subckt lpf vdd vss inp inn outp outn fbp fbn wide vcm vbtail vbout

* mode line complement
xmwp wideb wide vdd vdd sg13_lv_pmos w=2u l=0.13u
xmwn wideb wide vss vss sg13_lv_nmos w=1u l=0.13u

* MFB network, R 5.36 kOhm, r = R/2, C2 50 pF, C1 = 2 C2 differential
* The side fed from inp drives outn and the one fed from inn drives outp, so
* the stage is non-inverting: outp - outn = inp - inn in the band.
* rppd units of 2.68 kOhm (w=2u against the w=1u of Rf for matching and lower
* flicker); R is two units in series, so r = R/2 holds whatever the sheet
xrinn1 inp ain vss rppd w=2u l=20.6u
xrinn2 ain xn vss rppd w=2u l=20.6u
xrfbn1 xn bfn vss rppd w=2u l=20.6u
xrfbn2 bfn fbn vss rppd w=2u l=20.6u
xrgn xn gn vss rppd w=2u l=20.6u
xrinp1 inn aip vss rppd w=2u l=20.6u
xrinp2 aip xp vss rppd w=2u l=20.6u
xrfbp1 xp bfp vss rppd w=2u l=20.6u
xrfbp2 bfp fbp vss rppd w=2u l=20.6u
xrgp xp gp vss rppd w=2u l=20.6u

* C2, 37 units of 1.35 pF a side: 8 always in, 29 switched at the virtual ground
xc2wn fbn gn cap_cmim w=30u l=30u m=8
xc2sn fbn sn cap_cmim w=30u l=30u m=29
xc2wp fbp gp cap_cmim w=30u l=30u m=8
xc2sp fbp sp cap_cmim w=30u l=30u m=29

* C1 between xp and xn, 74 units: 16 always in, 58 switched at both plates
* each part is split in two halves of opposite orientation, so that both
* sides see the same bottom-plate capacitance
xc1wa xp xn cap_cmim w=30u l=30u m=8
xc1wb xn xp cap_cmim w=30u l=30u m=8
xc1sa s1p s1n cap_cmim w=30u l=30u m=29
xc1sb s1n s1p cap_cmim w=30u l=30u m=29

* capacitor switches, on in the audio mode
* 1.2 mm each for at most 20 Ohm at ss_cold, where the gate sees only
* vdd - vcm = 0.63 V
xmsn sn wideb gn vss sg13_lv_nmos w=10u l=0.13u m=120
xmsp sp wideb gp vss sg13_lv_nmos w=10u l=0.13u m=120
xm1n s1n wideb xn vss sg13_lv_nmos w=10u l=0.13u m=120
xm1p s1p wideb xp vss sg13_lv_nmos w=10u l=0.13u m=120

* holds, on in the waveform mode
* Deliberately weak (tens of kOhm): the C2 parts still hang on the outputs,
* and a strong hold would load them with 40 pF. Above 100 kHz the held plate
* follows the output, and its DC stays at vcm.
xmhn sn wide vcm vss sg13_lv_nmos w=0.5u l=4u
xmhp sp wide vcm vss sg13_lv_nmos w=0.5u l=4u
xmh1n s1n wide vcm vss sg13_lv_nmos w=0.5u l=4u
xmh1p s1p wide vcm vss sg13_lv_nmos w=0.5u l=4u

* amplifier input pair, PMOS in deep weak inversion
* The virtual grounds sit at vcm (0.45 V at ss_cold). An NMOS pair there
* leaves its tail about 50 mV, and sinks that shift the virtual grounds down
* would take 19 uA a side from the tia's outputs for each 0.1 V. A wide,
* long PMOS pair keeps |Vgs| near 0.48 V at ss_cold, which leaves the tail
* about 0.15 V, and its 240 um2 a side keeps the flicker noise low.
xmt tail vbtail vdd vdd sg13_lv_pmos w=6u l=1u m=4
xm1 dn gp tail tail sg13_lv_pmos w=20u l=2u m=6
xm2 dp gn tail tail sg13_lv_pmos w=20u l=2u m=6

* first stage loads (10 uA), gates from the CMFB, cascoded
* The kit's NMOS keeps only a few volts of Early voltage at 0.15 to 0.3 V of
* Vds, even at l=8u, so an uncascoded load held the first stage near 37 dB.
* Loads wide for a low Vdsat under the cascodes, which sit about 0.16 V up.
xmln kn cn vss vss sg13_lv_nmos w=16u l=2u
xmlp kp cn vss vss sg13_lv_nmos w=16u l=2u
xmkn dn vbc kn vss sg13_lv_nmos w=8u l=0.5u
xmkp dp vbc kp vss sg13_lv_nmos w=8u l=0.5u

* cascode gate, a half-current replica of the cascode over 5 uA in 40 kOhm
xmbt vbc vbtail vdd vdd sg13_lv_pmos w=6u l=1u
xmbc vbc vbc rb vss sg13_lv_nmos w=4u l=0.5u
xrb rb vss vss rppd w=0.5u l=40u

* class-AB output stage
* Each NMOS driver (4 units) takes its gate from its own side. Its PMOS driver
* mirrors (1:2) a 1-unit copy of the other side's NMOS driver, which moves the
* opposite way. At rest the drivers' difference of 2 units equals the fixed
* 10 uA source, so the drivers rest near 20 uA and 10 uA.
* l=1u lifts the first stage's outputs to about 0.32 V for the cascodes.
xmnp outp dp vss vss sg13_lv_nmos w=4u l=1u m=4
xmnn outn dn vss vss sg13_lv_nmos w=4u l=1u m=4
xmxp qp dn vss vss sg13_lv_nmos w=4u l=1u
xmxn qn dp vss vss sg13_lv_nmos w=4u l=1u
xmqp qp qp vdd vdd sg13_lv_pmos w=4u l=0.5u m=4
xmqn qn qn vdd vdd sg13_lv_pmos w=4u l=0.5u m=4
xmpp outp qp vdd vdd sg13_lv_pmos w=4u l=0.5u m=8
xmpn outn qn vdd vdd sg13_lv_pmos w=4u l=0.5u m=8
xmfp outp vbtail vdd vdd sg13_lv_pmos w=6u l=1u m=2
xmfn outn vbtail vdd vdd sg13_lv_pmos w=6u l=1u m=2

* Miller compensation
xccp dp zp cap_cmim w=30u l=30u m=2
xrzp zp outp vss rppd w=1u l=2.45u
xccn dn zn cap_cmim w=30u l=30u m=2
xrzn zn outn vss rppd w=1u l=2.45u

* CM sense, 100 kOhm each, with lead capacitors
xrsp fbp cms vss rppd w=0.5u l=190u
xrsn fbn cms vss rppd w=0.5u l=190u
xcsp fbp cms cap_cmim w=8u l=8u
xcsn fbn cms cap_cmim w=8u l=8u

* CMFB amplifier, NMOS pair as in ota (a PMOS pair at vcm has no headroom)
xmct ct vbout vss vss sg13_lv_nmos w=4u l=1u m=2
xmc1 cd cms ct vss sg13_lv_nmos w=10u l=0.5u
xmc2 cx vcm ct vss sg13_lv_nmos w=10u l=0.5u
xmcd cd cd vdd vdd sg13_lv_pmos w=2u l=1u m=2
xmcx cx cx vdd vdd sg13_lv_pmos w=2u l=1u m=2
xmcm cn cx vdd vdd sg13_lv_pmos w=2u l=1u m=2
xmcn cn cn vss vss sg13_lv_nmos w=8u l=2u
.ends lpf
