* captap tap: trimmed PMOS current source, switch pair and cal switch
.subckt tap vdd vss vbp vbpc clk d cal t0 t1 t2 t3 t4 sump sumn ical params: units=16

* sizes from the weight
* The main source is whole unit cells plus one narrower cell for the rest of 0.92 units.
* The trim ladder is made of cells close to the unit's width, because narrow cells
* carry up to 1.9 times their share at ff_cold.
.param mmain = {floor(0.92*units)}
.param wfrac = {2u*(0.92*units - mmain)}
.param mlad = {max(1, floor(0.08*units + 0.5))}
.param wlad = {0.16u*units/mlad}
.param msw = {max(1, floor(units/2 + 0.5))}
.param mcal = {max(1, floor(units/4 + 0.5))}
.param mdrv = {max(1, floor(units/32 + 0.5))}

* main source, 0.92 Inom
xmain ns vbp vdd vdd sg13_lv_pmos w=2u l=4u m={mmain}
xfrac ns vbp vdd vdd sg13_lv_pmos w={wfrac} l=4u

* trim ladder
* An M-2M ladder of equal cells divides by two at every node, so the bits keep their
* ratio without cells narrower than the unit. Shunts carry 16, 8, 4, 2 and 1 LSB,
* and the end cell's LSB is always dumped.
xs4 b4 vbp vdd vdd sg13_lv_pmos w={wlad} l=4u m={mlad}
xr1 l1 vbp vdd vdd sg13_lv_pmos w={wlad} l=4u m={2*mlad}
xs3 b3 vbp l1 vdd sg13_lv_pmos w={wlad} l=4u m={mlad}
xr2 l2 vbp l1 vdd sg13_lv_pmos w={wlad} l=4u m={2*mlad}
xs2 b2 vbp l2 vdd sg13_lv_pmos w={wlad} l=4u m={mlad}
xr3 l3 vbp l2 vdd sg13_lv_pmos w={wlad} l=4u m={2*mlad}
xs1 b1 vbp l3 vdd sg13_lv_pmos w={wlad} l=4u m={mlad}
xr4 l4 vbp l3 vdd sg13_lv_pmos w={wlad} l=4u m={2*mlad}
xs0 b0 vbp l4 vdd sg13_lv_pmos w={wlad} l=4u m={mlad}
xend vss vbp l4 vdd sg13_lv_pmos w={wlad} l=4u m={mlad}

* trim steering
* A used bit goes to nc below the cascode and an unused one to vss through a PMOS,
* so every shunt drain sits near a PMOS Vsg and deep in saturation. Joined at ns,
* the shunts had 0.1 V of Vds at ss_hot and the major step came out 20% low.
xi0p tb0 t0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xi0n tb0 t0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xo0 nc tb0 b0 vdd sg13_lv_pmos w=0.5u l=0.13u
xd0 vss t0 b0 vdd sg13_lv_pmos w=0.5u l=0.13u
xi1p tb1 t1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xi1n tb1 t1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xo1 nc tb1 b1 vdd sg13_lv_pmos w=0.5u l=0.13u
xd1 vss t1 b1 vdd sg13_lv_pmos w=0.5u l=0.13u
xi2p tb2 t2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xi2n tb2 t2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xo2 nc tb2 b2 vdd sg13_lv_pmos w=0.5u l=0.13u
xd2 vss t2 b2 vdd sg13_lv_pmos w=0.5u l=0.13u
xi3p tb3 t3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xi3n tb3 t3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xo3 nc tb3 b3 vdd sg13_lv_pmos w=0.5u l=0.13u
xd3 vss t3 b3 vdd sg13_lv_pmos w=0.5u l=0.13u
xi4p tb4 t4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xi4n tb4 t4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xo4 nc tb4 b4 vdd sg13_lv_pmos w=1u l=0.13u
xd4 vss t4 b4 vdd sg13_lv_pmos w=1u l=0.13u

* cascode, main source only
xcas nc vbpc ns vdd sg13_lv_pmos w=2u l=1u m={units}

* output switches
* The pair runs in weak inversion, keeping nc 0.2 V under ns at ss_cold.
* The cal switch is half as wide to keep ical light.
xswp sump gp nc vdd sg13_lv_pmos w=0.5u l=0.13u m={msw}
xswn sumn gn nc vdd sg13_lv_pmos w=0.5u l=0.13u m={msw}
xswc ical gc nc vdd sg13_lv_pmos w=0.5u l=0.13u m={mcal}

* clock inverter
xckp clkb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xckn clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u

* data latch, open while clk is low
* The input inverter delays d past the late edge of clkb, which gives the hold.
* Latch devices scale with the gate drivers they load, the keeper does not. The
* keeper is long: at l=0.5u it held the 16-unit tap's latch against a falling d
* at ss_cold.
xdap da d vdd vdd sg13_lv_pmos w=0.3u l=0.13u m={mdrv}
xdan da d vss vss sg13_lv_nmos w=0.15u l=0.13u m={mdrv}
xtdp dn clk da vdd sg13_lv_pmos w=0.5u l=0.13u m={mdrv}
xtdn dn clkb da vss sg13_lv_nmos w=0.3u l=0.13u m={mdrv}
xdip dq dn vdd vdd sg13_lv_pmos w=0.6u l=0.13u m={mdrv}
xdin dq dn vss vss sg13_lv_nmos w=0.3u l=0.13u m={mdrv}
xdkp dn dq vdd vdd sg13_lv_pmos w=0.15u l=2u
xdkn dn dq vss vss sg13_lv_nmos w=0.15u l=2u

* cal latch
xcap ca cal vdd vdd sg13_lv_pmos w=0.3u l=0.13u m={mdrv}
xcan ca cal vss vss sg13_lv_nmos w=0.15u l=0.13u m={mdrv}
xtcp cn clk ca vdd sg13_lv_pmos w=0.5u l=0.13u m={mdrv}
xtcn cn clkb ca vss sg13_lv_nmos w=0.3u l=0.13u m={mdrv}
xcip cq cn vdd vdd sg13_lv_pmos w=0.6u l=0.13u m={mdrv}
xcin cq cn vss vss sg13_lv_nmos w=0.3u l=0.13u m={mdrv}
xckp2 cn cq vdd vdd sg13_lv_pmos w=0.15u l=2u
xckn2 cn cq vss vss sg13_lv_nmos w=0.15u l=2u

* sump gate
* A gate falls as soon as its side is chosen but rises only once the other side
* (sumn or ical) is already low, so nc always has a path. Strong pull-down and
* weak pull-up keep the crossing low.
xgp1 pp1 dq vdd vdd sg13_lv_pmos w=0.3u l=0.13u m={mdrv}
xgp2 gp gn pp1 vdd sg13_lv_pmos w=0.3u l=0.13u m={mdrv}
xgp3 pp2 cn vdd vdd sg13_lv_pmos w=0.3u l=0.13u m={mdrv}
xgp4 gp gc pp2 vdd sg13_lv_pmos w=0.3u l=0.13u m={mdrv}
xgp5 gp dq np vss sg13_lv_nmos w=1u l=0.13u m={mdrv}
xgp6 gp gn np vss sg13_lv_nmos w=1u l=0.13u m={mdrv}
xgp7 np cn vss vss sg13_lv_nmos w=1u l=0.13u m={mdrv}
xgp8 np gc vss vss sg13_lv_nmos w=1u l=0.13u m={mdrv}

* sumn gate
xgn1 pn1 dn vdd vdd sg13_lv_pmos w=0.3u l=0.13u m={mdrv}
xgn2 gn gp pn1 vdd sg13_lv_pmos w=0.3u l=0.13u m={mdrv}
xgn3 pn2 cn vdd vdd sg13_lv_pmos w=0.3u l=0.13u m={mdrv}
xgn4 gn gc pn2 vdd sg13_lv_pmos w=0.3u l=0.13u m={mdrv}
xgn5 gn dn nn vss sg13_lv_nmos w=1u l=0.13u m={mdrv}
xgn6 gn gp nn vss sg13_lv_nmos w=1u l=0.13u m={mdrv}
xgn7 nn cn vss vss sg13_lv_nmos w=1u l=0.13u m={mdrv}
xgn8 nn gc vss vss sg13_lv_nmos w=1u l=0.13u m={mdrv}

* cal gate, released only after one pair gate is low
xgc1 pc cq vdd vdd sg13_lv_pmos w=0.3u l=0.13u m={mdrv}
xgc2 gc gp pc vdd sg13_lv_pmos w=0.3u l=0.13u m={mdrv}
xgc3 gc gn pc vdd sg13_lv_pmos w=0.3u l=0.13u m={mdrv}
xgc4 gc cq vss vss sg13_lv_nmos w=1u l=0.13u m={mdrv}
xgc5 gc gp ngc vss sg13_lv_nmos w=1u l=0.13u m={mdrv}
xgc6 ngc gn vss vss sg13_lv_nmos w=1u l=0.13u m={mdrv}
.ends tap
