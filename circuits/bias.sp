* captap bias: cascoded mirrors from the 10 uA reference, vr and vcm
.subckt bias vdd vss iref vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp vr vcm

* NMOS reference, 20 units
* iref drops 0.14 V in the resistor before the diode, which sets the unit's
* drain near 0.18 V without a second branch
xrn iref vbn vss rppd w=0.5u l=26u
xrnc iref vbnc vss rppd w=0.5u l=4u
xmnc vbn iref nref vss sg13_lv_nmos w=2u l=1u m=20
xmn nref vbn vss vss sg13_lv_nmos w=2u l=8u m=20

* PMOS unit replica, 80 units
* 40 uA. vbp carries about 30 pF of tap gates and must slew 0.5 V at power-up
* well inside the start-up time. The taps copy the replica's flicker noise
* into the output at the full-scale codes, and twice the area halves it.
xmp pref vbp vdd vdd sg13_lv_pmos w=2u l=4u m=80
xmpc vbp vbpc pref vdd sg13_lv_pmos w=2u l=1u m=80
xrp vbp vbpc vss rppd w=0.5u l=12u
xmps vbpc vbnc psink vss sg13_lv_nmos w=2u l=1u m=80
xmpn psink vbn vss vss sg13_lv_nmos w=2u l=8u m=80

* vr = VDD/3
xrv1 vdd vtop vss rppd w=1u l=100u
xrv2 vtop vr vss rppd w=1u l=100u
xrv3 vr vss vss rppd w=1u l=100u
* the calibration path resets through vr, so it carries a large cap
xcvr vr vss cap_cmim w=40u l=40u

* vcm = vr + 16 units through eight segments of Rf's size
* the source and sink cancel, so vr carries no net current
xmqp qsrc vbp vdd vdd sg13_lv_pmos w=2u l=4u m=16
xmqpc vcm vbpc qsrc vdd sg13_lv_pmos w=2u l=1u m=16
xrq0 vcm q1 vss rppd w=1u l=5.95u
xrq1 q1 q2 vss rppd w=1u l=5.95u
xrq2 q2 q3 vss rppd w=1u l=5.95u
xrq3 q3 q4 vss rppd w=1u l=5.95u
xrq4 q4 q5 vss rppd w=1u l=5.95u
xrq5 q5 q6 vss rppd w=1u l=5.95u
xrq6 q6 q7 vss rppd w=1u l=5.95u
xrq7 q7 vr vss rppd w=1u l=5.95u
xmqnc vr vbnc qsink vss sg13_lv_nmos w=2u l=1u m=16
xmqn qsink vbn vss vss sg13_lv_nmos w=2u l=8u m=16
xcvcm vcm vss cap_cmim w=20u l=20u

* amplifier lines, 5 uA each
* every amplifier device on vbtail or vbout repeats its reference finger exactly,
* because narrow-width effects put a 4u-against-8u mirror 28% off
xmtail vbtail vbtail vdd vdd sg13_lv_pmos w=6u l=1u
xmtails vbtail vbnc tsink vss sg13_lv_nmos w=2u l=1u m=10
xmtailn tsink vbn vss vss sg13_lv_nmos w=2u l=8u m=10
xmout vbout vbout vss vss sg13_lv_nmos w=4u l=1u
xmoutc vbout vbpc osrc vdd sg13_lv_pmos w=2u l=1u m=10
xmoutp osrc vbp vdd vdd sg13_lv_pmos w=2u l=4u m=10
* The output loads get a diode of their own. On vbout the outputs' common
* mode would reach the folding sinks through the loads' gate-drain capacitance.
xmload vbload vbload vss vss sg13_lv_nmos w=4u l=1u
xmloadc vbload vbpc lsrc vdd sg13_lv_pmos w=2u l=1u m=10
xmloadp lsrc vbp vdd vdd sg13_lv_pmos w=2u l=4u m=10

* cascode gates from stacked replicas, so they track the devices they bias
xmcasn1 vbcasn vbcasn cnm vss sg13_lv_nmos w=1.5u l=0.5u
xmcasn2 cnm vbcasn vss vss sg13_lv_nmos w=1u l=2.4u
xmcasnc vbcasn vbpc nsrc vdd sg13_lv_pmos w=2u l=1u m=10
xmcasnp nsrc vbp vdd vdd sg13_lv_pmos w=2u l=4u m=10
* xmcasp2 stands for the amplifier's top sources and sets their Vds. At 1.5 um
* it leaves them just enough at ff, 1.08 V, 105 C, where the output drivers
* hold op high and the PMOS cascodes need every spare millivolt.
xmcasp1 vbcasp vbcasp cpm vdd sg13_lv_pmos w=2u l=0.5u
xmcasp2 cpm vbcasp vdd vdd sg13_lv_pmos w=1.5u l=3u
xmcasps vbcasp vbnc csink vss sg13_lv_nmos w=2u l=1u m=10
xmcaspn csink vbn vss vss sg13_lv_nmos w=2u l=8u m=10

* comparator tail reference, 5 uA
xmcmp vbcmp vbcmp vdd vdd sg13_lv_pmos w=8u l=1u
xmcmps vbcmp vbnc msink vss sg13_lv_nmos w=2u l=1u m=10
xmcmpn msink vbn vss vss sg13_lv_nmos w=2u l=8u m=10
.ends bias
