* calibration integrator and reference branches

.subckt calpath vdd vss ical vr rst ref0 ref1 ref2 vbn vbnc

* integrating capacitor
* The bottom plate is on vr, so a slow move of vr during integration is followed by ical.
* Only 55 fF here because the preamplifier and the branch add about 120 fF of their own.
Xcint ical vr cap_cmim w=6u l=6u

* reset switch
Xrstp rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u
Xrstn rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u
Xrsw ical rst vr vss sg13_lv_nmos w=3u l=0.13u ; 1.4 kOhm at ss_cold
Xrdum ical rstb ical vss sg13_lv_nmos w=1.5u l=0.13u ; half-size dummy takes back the injected charge

* branch steering
* ref0..2 all high (the logic's reset state) keeps every branch running into
* park, one high steers that branch into ical and parks the others, all low turns
* them off. A branch that is selected then only moves its drain from park to
* ical. Turned on from zero, the 156-unit branch drew 0.35 pC out of vr through
* the reset switch and kicked vbn by 40 mV, which upset the next trials.
Xnone1 none ref0 vss vss sg13_lv_nmos w=0.5u l=0.13u
Xnone2 none ref1 vss vss sg13_lv_nmos w=0.5u l=0.13u
Xnone3 none ref2 vss vss sg13_lv_nmos w=0.5u l=0.13u
Xnonep1 none1 ref0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
Xnonep2 none2 ref1 none1 vdd sg13_lv_pmos w=1.5u l=0.13u
Xnonep3 none ref2 none2 vdd sg13_lv_pmos w=1.5u l=0.13u
Xall1 nall ref0 all1 vss sg13_lv_nmos w=1u l=0.13u
Xall2 all1 ref1 all2 vss sg13_lv_nmos w=1u l=0.13u
Xall3 all2 ref2 vss vss sg13_lv_nmos w=1u l=0.13u
Xallp1 nall ref0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
Xallp2 nall ref1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
Xallp3 nall ref2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
Xs0n s0x ref0 vss vss sg13_lv_nmos w=1u l=0.13u
Xs0m selb0 nall s0x vss sg13_lv_nmos w=1u l=0.13u
Xs0a selb0 ref0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
Xs0b selb0 nall vdd vdd sg13_lv_pmos w=0.5u l=0.13u
Xs0ip sel0 selb0 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xs0in sel0 selb0 vss vss sg13_lv_nmos w=0.5u l=0.13u
Xp0n park0 sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u
Xp0m park0 none vss vss sg13_lv_nmos w=0.5u l=0.13u
Xp0a p0x sel0 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xp0b park0 none p0x vdd sg13_lv_pmos w=1u l=0.13u
Xs1n s1x ref1 vss vss sg13_lv_nmos w=1u l=0.13u
Xs1m selb1 nall s1x vss sg13_lv_nmos w=1u l=0.13u
Xs1a selb1 ref1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
Xs1b selb1 nall vdd vdd sg13_lv_pmos w=0.5u l=0.13u
Xs1ip sel1 selb1 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xs1in sel1 selb1 vss vss sg13_lv_nmos w=0.5u l=0.13u
Xp1n park1 sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u
Xp1m park1 none vss vss sg13_lv_nmos w=0.5u l=0.13u
Xp1a p1x sel1 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xp1b park1 none p1x vdd sg13_lv_pmos w=1u l=0.13u
Xs2n s2x ref2 vss vss sg13_lv_nmos w=1u l=0.13u
Xs2m selb2 nall s2x vss sg13_lv_nmos w=1u l=0.13u
Xs2a selb2 ref2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
Xs2b selb2 nall vdd vdd sg13_lv_pmos w=0.5u l=0.13u
Xs2ip sel2 selb2 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xs2in sel2 selb2 vss vss sg13_lv_nmos w=0.5u l=0.13u
Xp2n park2 sel2 vss vss sg13_lv_nmos w=0.5u l=0.13u
Xp2m park2 none vss vss sg13_lv_nmos w=0.5u l=0.13u
Xp2a p2x sel2 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xp2b park2 none p2x vdd sg13_lv_pmos w=1u l=0.13u

* branch gates
* While a ref line is high the branches' gates sit on vbn and their cascodes on
* vbnc. Otherwise both are cut from the shared lines and the units' gates are
* grounded. Stopping a branch collapses its drains, and with the gates still on
* the shared lines that pulled vbn down by 27 mV, which starved the amplifier's
* input sinks and the taps' bias for a microsecond after calibration.
Xanyp any none vdd vdd sg13_lv_pmos w=1u l=0.13u
Xanyn any none vss vss sg13_lv_nmos w=0.5u l=0.13u
Xgaten vbn any bgate vss sg13_lv_nmos w=2u l=0.13u
Xgatep vbn none bgate vdd sg13_lv_pmos w=4u l=0.13u
Xcascn vbnc any cgate vss sg13_lv_nmos w=2u l=0.13u
Xcascp vbnc none cgate vdd sg13_lv_pmos w=4u l=0.13u
* weak, so that it cannot pull on vbn while the switch above opens
Xgateoff bgate none vss vss sg13_lv_nmos w=0.15u l=2u
Xcgc cgate vss cap_cmim w=20u l=20u

* park node, near ical's level so that steering moves little charge
Xpark park park vdd vdd sg13_lv_pmos w=2u l=0.5u m=4

* 16-unit branch
* Four groups rather than one m=16 device, so that width errors average as they will in layout.
Xb0u1 b0s bgate vss vss sg13_lv_nmos w=2u l=8u m=4
Xb0u2 b0s bgate vss vss sg13_lv_nmos w=2u l=8u m=4
Xb0u3 b0s bgate vss vss sg13_lv_nmos w=2u l=8u m=4
Xb0u4 b0s bgate vss vss sg13_lv_nmos w=2u l=8u m=4
Xb0c b0d cgate b0s vss sg13_lv_nmos w=32u l=1u ng=16 ; 2u/1u a unit, fingers share drains
Xb0sw ical sel0 b0d vss sg13_lv_nmos w=2u l=0.13u ; 15 mV drop at ss_hot
Xb0pk park park0 b0d vss sg13_lv_nmos w=2u l=0.13u

* 79-unit branch
Xb1u1 b1s bgate vss vss sg13_lv_nmos w=2u l=8u m=20
Xb1u2 b1s bgate vss vss sg13_lv_nmos w=2u l=8u m=20
Xb1u3 b1s bgate vss vss sg13_lv_nmos w=2u l=8u m=20
Xb1u4 b1s bgate vss vss sg13_lv_nmos w=2u l=8u m=19
Xb1c b1d cgate b1s vss sg13_lv_nmos w=158u l=1u ng=80
Xb1sw ical sel1 b1d vss sg13_lv_nmos w=6u l=0.13u ng=2 ; kept small, its drain stays on ical
Xb1pk park park1 b1d vss sg13_lv_nmos w=6u l=0.13u ng=2

* 156-unit branch
Xb2u1 b2s bgate vss vss sg13_lv_nmos w=2u l=8u m=39
Xb2u2 b2s bgate vss vss sg13_lv_nmos w=2u l=8u m=39
Xb2u3 b2s bgate vss vss sg13_lv_nmos w=2u l=8u m=39
Xb2u4 b2s bgate vss vss sg13_lv_nmos w=2u l=8u m=39
Xb2c b2d cgate b2s vss sg13_lv_nmos w=312u l=1u ng=156
Xb2sw ical sel2 b2d vss sg13_lv_nmos w=10u l=0.13u ng=2
Xb2pk park park2 b2d vss sg13_lv_nmos w=10u l=0.13u ng=2

.ends calpath
