* calibration comparator

.subckt comparator vdd vss inp inn clk en vbcmp out

* enable inverter
Xenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
Xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u

* preamplifier tail
Xpsw ts enb vdd vdd sg13_lv_pmos w=4u l=0.13u ; wide, small drop at 1.08 V
Xptail tail vbcmp ts vdd sg13_lv_pmos w=8u l=1u m=4 ; 4x the vbcmp reference, 20 uA

* input pair
* The bulks sit on the tail to keep the pair's source low enough for the tail device at ss_cold.
Xpinp da inp tail tail sg13_lv_pmos w=24u l=0.6u ; 14 um2, 0.8 mV sigma for the pair
Xpinn db inn tail tail sg13_lv_pmos w=24u l=0.6u

* cascodes
* Gates on vss. They keep the latch kickback and the Miller charge of the pair off ical.
Xpca oa vss da vdd sg13_lv_pmos w=4u l=0.3u
Xpcb ob vss db vdd sg13_lv_pmos w=4u l=0.3u

* preamplifier loads
Xra oa vss vss rppd w=0.5u l=70u ; 36 kOhm, 0.3 V drop, gain about 5
Xrb ob vss vss rppd w=0.5u l=70u

* StrongARM tail, evaluates while clk is low
Xlsw lt1 enb vdd vdd sg13_lv_pmos w=4u l=0.13u
Xlclk lt clk lt1 vdd sg13_lv_pmos w=4u l=0.13u

* StrongARM input pair
Xla pa oa lt vdd sg13_lv_pmos w=8u l=1u ; 8 um2, latch offset small after the preamp gain
Xlb pb ob lt vdd sg13_lv_pmos w=8u l=1u

* regeneration
Xxpa x y pa vdd sg13_lv_pmos w=2u l=0.5u ; long for matching
Xxpb y x pb vdd sg13_lv_pmos w=2u l=0.5u
Xxna x y vss vss sg13_lv_nmos w=2u l=0.5u
Xxnb y x vss vss sg13_lv_nmos w=2u l=0.5u

* reset while clk is high
Xrpa pa clk vss vss sg13_lv_nmos w=0.5u l=0.13u
Xrpb pb clk vss vss sg13_lv_nmos w=0.5u l=0.13u
Xrxa x clk vss vss sg13_lv_nmos w=0.5u l=0.13u
Xrxb y clk vss vss sg13_lv_nmos w=0.5u l=0.13u

* output inverters
* x and y each drive one inverter, so their loads stay equal whatever the SR state.
Xixp xb x vdd vdd sg13_lv_pmos w=1u l=0.13u
Xixn xb x vss vss sg13_lv_nmos w=0.5u l=0.13u
Xiyp yb y vdd vdd sg13_lv_pmos w=1u l=0.13u
Xiyn yb y vss vss sg13_lv_nmos w=0.5u l=0.13u

* SR latch, out high when inp > inn
Xq1p out xb vdd vdd sg13_lv_pmos w=1u l=0.13u
Xq2p out qb vdd vdd sg13_lv_pmos w=1u l=0.13u
Xq1n out xb q1 vss sg13_lv_nmos w=1u l=0.13u
Xq2n q1 qb vss vss sg13_lv_nmos w=1u l=0.13u
Xb1p qb yb vdd vdd sg13_lv_pmos w=1u l=0.13u
Xb2p qb out vdd vdd sg13_lv_pmos w=1u l=0.13u
Xb1n qb yb b1 vss sg13_lv_nmos w=1u l=0.13u
Xb2n b1 out vss vss sg13_lv_nmos w=1u l=0.13u

.ends comparator
