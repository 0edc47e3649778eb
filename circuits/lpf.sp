* captap lpf: second-order MFB reconstruction stage with a waveform mode
.subckt lpf vdd vss inp inn outp outn fbp fbn wide vcm vbtail vbout

* mode line complement
xmwp wideb wide vdd vdd sg13_lv_pmos w=2u l=0.13u
xmwn wideb wide vss vss sg13_lv_nmos w=1u l=0.13u

* MFB network, single-ended C1/C2 = 8, R = 12 r
* rppd units of 7.2 kOhm; R is two in series and r six in parallel, so that
* r/R holds whatever the sheet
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

* C2, 24 units of 1.35 pF a side: 5 always in, 19 switched at the virtual ground
xc2wn fbn gn cap_cmim w=30u l=30.25u m=5
xc2sn fbn sn cap_cmim w=30u l=29.95u m=19
xc2wp fbp gp cap_cmim w=30u l=30.25u m=5
xc2sp fbp sp cap_cmim w=30u l=29.95u m=19

* C1 between xp and xn, 96 units: 20 always in, 76 switched at both plates
* Each part is split in two halves of opposite orientation, so that both
* sides see the same bottom-plate capacitance.
xc1wa xp xn cap_cmim w=30u l=21.7u m=10
xc1wb xn xp cap_cmim w=30u l=21.7u m=10
xc1sa s1p s1n cap_cmim w=30u l=32.2u m=38
xc1sb s1n s1p cap_cmim w=30u l=32.2u m=38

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

* local tail reference, 10 uA from vbout into a wide diode
* The vbtail finger is near 0.15 V of Vdsat at ss_cold, and the tail has only
* vdd - vcm - |Vgs| there. Wide short fingers run in weak inversion instead.
xmrs vbl vbout vss vss sg13_lv_nmos w=4u l=1u
xmrd vbl vbl vdd vdd sg13_lv_pmos w=10u l=0.5u

* input pair, PMOS in deep weak inversion, cascoded
* The virtual grounds sit at vcm, so the pair's source is fixed and a
* telescopic stage fits. 240 um2 a side keeps the flicker noise low.
xmt tail vbl vdd vdd sg13_lv_pmos w=10u l=0.5u m=4
xm1 sdn gp tail tail sg13_lv_pmos w=20u l=2u m=6
xm2 sdp gn tail tail sg13_lv_pmos w=20u l=2u m=6
xmcpn dn vbcp sdn vdd sg13_lv_pmos w=20u l=0.5u m=2
xmcpp dp vbcp sdp vdd sg13_lv_pmos w=20u l=0.5u m=2

* PMOS cascode gate, from a half-density replica of the pair on vcm
* The narrow diode sits about 0.2 V above the cascodes' |Vgs|, which is
* the pair's Vds, and both follow vcm.
xmrt tr vbl vdd vdd sg13_lv_pmos w=10u l=0.5u m=2
xmrp vss vcm tr tr sg13_lv_pmos w=20u l=2u m=3
xmrb vbcp vbcp tr vdd sg13_lv_pmos w=2u l=1u
xmrc vbcp vbout vss vss sg13_lv_nmos w=4u l=1u

* first stage loads, 10 uA fixed and 2.5 uA from the CMFB
xmfr vbf vbl vdd vdd sg13_lv_pmos w=10u l=0.5u
xmfd vbf vbf vss vss sg13_lv_nmos w=10u l=2u
xmln kn vbf vss vss sg13_lv_nmos w=13u l=2u
xmlp kp vbf vss vss sg13_lv_nmos w=13u l=2u
xmgn kn cn vss vss sg13_lv_nmos w=8u l=2u
xmgp kp cn vss vss sg13_lv_nmos w=8u l=2u

* regulated NMOS cascodes
* The kit's NMOS keeps gm/gds near 20 at 0.2 to 0.3 V of Vds whatever its
* length, so a plain cascode held the first stage near 50 dB. Each cascode's
* gate comes from a small common-source stage on its own source, which also
* holds the loads' Vds near 0.25 V.
xmkn dn rgn kn vss sg13_lv_nmos w=16u l=1u
xmkp dp rgp kp vss sg13_lv_nmos w=16u l=1u
xman rgn kn vss vss sg13_lv_nmos w=16u l=0.5u
xmap rgp kp vss vss sg13_lv_nmos w=16u l=0.5u
xmbn rgn vbl vdd vdd sg13_lv_pmos w=2.5u l=0.5u
xmbp rgp vbl vdd vdd sg13_lv_pmos w=2.5u l=0.5u

* output stage, push-pull across the two sides
* Each NMOS driver (4 units) takes its gate from its own side. Its PMOS driver
* mirrors (1:3) a 1-unit copy of the other side's NMOS driver. With the output
* common mode held, the two copies share twice the fixed source (20 uA), so
* each unit rests at 10 uA and an output can sink or source up to 70 uA.
xmnp outp dp vss vss sg13_lv_nmos w=4u l=1u m=6
xmnn outn dn vss vss sg13_lv_nmos w=4u l=1u m=6
xmxp qp dn vss vss sg13_lv_nmos w=4u l=1u
xmxn qn dp vss vss sg13_lv_nmos w=4u l=1u
xmqp qp qp vdd vdd sg13_lv_pmos w=4u l=0.5u m=4
xmqn qn qn vdd vdd sg13_lv_pmos w=4u l=0.5u m=4
xmpp outp qp vdd vdd sg13_lv_pmos w=4u l=0.5u m=16
xmpn outn qn vdd vdd sg13_lv_pmos w=4u l=0.5u m=16
xmfp outp vbtail vdd vdd sg13_lv_pmos w=6u l=1u
xmfn outn vbtail vdd vdd sg13_lv_pmos w=6u l=1u
xmgfp outp cf vdd vdd sg13_lv_pmos w=6u l=1u
xmgfn outn cf vdd vdd sg13_lv_pmos w=6u l=1u

* compensation into the cascodes' sources, part switched out in the waveform mode
* The waveform mode's loop gain dips where r shunts the smaller C2, and a
* faster amplifier there keeps its corner near the passive one. The audio
* mode keeps the larger capacitor for its margin.
xccp kp outp cap_cmim w=30u l=22u
xccn kn outn cap_cmim w=30u l=22u
xcsp2 ksp outp cap_cmim w=30u l=30u
xcsn2 ksn outn cap_cmim w=30u l=30u
xmksp ksp wideb kp vss sg13_lv_nmos w=10u l=0.13u
xmksn ksn wideb kn vss sg13_lv_nmos w=10u l=0.13u
xmkhp ksp wide vss vss sg13_lv_nmos w=0.5u l=4u
xmkhn ksn wide vss vss sg13_lv_nmos w=0.5u l=4u

* CM sense, 100 kOhm each, with lead capacitors
xrsp fbp cms vss rppd w=0.5u l=190u
xrsn fbn cms vss rppd w=0.5u l=190u
xcsp fbp cms cap_cmim w=20u l=20u
xcsn fbn cms cap_cmim w=20u l=20u

* CMFB, PMOS pair straight into the loads' diode
* One pole (cn) besides the amplifier's own. An output common mode stuck low
* steers the whole tail into cn, which pulls dn and dp down and leaves the
* fixed sources to lift the outputs, so there is no second stable state.
xmct ct vbl vdd vdd sg13_lv_pmos w=10u l=0.5u
xmc1 cn cms ct ct sg13_lv_pmos w=20u l=1u m=2
xmc2 cx vcm ct ct sg13_lv_pmos w=20u l=1u m=2
xmcn cn cn vss vss sg13_lv_nmos w=8u l=2u
xmcx cx cx vss vss sg13_lv_nmos w=8u l=2u
xmcf cf cn vss vss sg13_lv_nmos w=12u l=2u
xmcd cf cf vdd vdd sg13_lv_pmos w=6u l=1u
xcdd dp dn cap_cmim w=13u l=13u
.ends lpf
