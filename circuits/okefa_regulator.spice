.subckt okefa_regulator vref trim2 trim1 trim0 ib vreg vdd vdd33 vss tap

* bias mirror
xbias_diode ib ib vdd33 vdd33 sg13_hv_pmos w=10u l=2u ng=2 $ takes the 10 uA sunk by the bias block
xbias_copy tail_bias ib vdd33 vdd33 sg13_hv_pmos w=5u l=2u ng=1 $ half copy, 5 uA
xtail_diode tail_bias tail_bias vss vss sg13_hv_nmos w=10u l=2u ng=2
xtail tail tail_bias vss vss sg13_hv_nmos w=20u l=2u ng=4 $ 10 uA, gm/id 11, saturated at the 0.3 V tail node of ss_cold

* error amplifier
xinput_ref gate vref tail vss sg13_hv_nmos w=40u l=1u ng=4 $ weak inversion, gm/id 22 at 5 uA
xinput_fb mirror tap tail vss sg13_hv_nmos w=40u l=1u ng=4
xload_diode mirror mirror vdd33 vdd33 sg13_hv_pmos w=10u l=2u ng=2 $ gm/id 7, l 2u for output resistance and matching
xload gate mirror vdd33 vdd33 sg13_hv_pmos w=10u l=2u ng=2

* pass device
xpass vreg gate vdd33 vdd33 sg13_hv_pmos w=400u l=0.5u ng=40 $ gm/id 6 at 1.5 mA, output pole near 26 MHz on 50 pF
xgate_pull_up gate vdd33 vss rppd w=0.5u l=96.6u b=19 $ 1 Mohm, holds the pass device off when the bias is off
xmiller vreg gate cap_cmim w=50u l=50u $ 3.75 pF, start-up slope of tail current over it, 2.7 V/us

* start-up keeper
* At enable the tail pulls the gate down through about one threshold before the pass device
* conducts, and xmiller drags vreg below ground meanwhile. The keeper copies xtail with its source
* on vreg, so it feeds vreg the tail current while vreg sits near 0 V. In use vreg is above
* tail_bias, and the keeper is off.
xkeeper vdd33 tail_bias vreg vss sg13_hv_nmos w=20u l=2u ng=4 $ same as xtail, so it tracks the gate's pull-down over corners

* offset current
* A follower loop holds vref across xoffset_resistor, and a mirror feeds that current into the tap.
* The offset on vreg is then vref times a ratio of two rppd resistors, so it follows no resistor corner.
xoffset_tail offset_tail tail_bias vss vss sg13_hv_nmos w=10u l=2u ng=2 $ 5 uA
xoffset_ref offset_mirror vref offset_tail vss sg13_hv_nmos w=20u l=1u ng=2 $ weak inversion, as the error amplifier
xoffset_sense offset_gate offset_return offset_tail vss sg13_hv_nmos w=20u l=1u ng=2
vprobe_offset offset_sense offset_return 0 $ loop probe at a gate, a wire in the layout
xoffset_load_diode offset_mirror offset_mirror vdd33 vdd33 sg13_hv_pmos w=5u l=2u ng=1
xoffset_load offset_gate offset_mirror vdd33 vdd33 sg13_hv_pmos w=5u l=2u ng=1
xoffset_follower offset_drain offset_gate offset_sense vss sg13_hv_nmos w=10u l=1u ng=2
xoffset_resistor offset_sense vss vss rppd w=0.5u l=26.8u b=9 $ 140 kohm, 7.9 uA at vref
xoffset_compensation offset_gate vss cap_cmim w=25u l=25u $ 0.94 pF, dominant pole of the follower loop
xoffset_pull_down offset_gate offset_gate offset_sense vss sg13_hv_nmos w=0.5u l=20u ng=1 $ 20 nA in use, a dc path for the follower gate with the bias off
xoffset_diode offset_drain offset_drain vdd33 vdd33 sg13_hv_pmos w=10u l=2u ng=2
xoffset tap offset_drain vdd33 vdd33 sg13_hv_pmos w=10u l=2u ng=2

* feedback divider
* vreg = vref (1 + rtop (g_fixed + code g_step)) - i_offset rtop, in steps of 69 mV from 0.94 V.
* The offset current lets code 0 sit below vref, where the fast and cold cells need their supply.
vprobe vreg divider_top 0 $ loop probe, a wire in the layout
xtop divider_top tap vss rppd w=0.5u l=27.1u b=1 $ 28.1 kohm, its offset drop is 0.22 V
xfixed_1 tap fixed_1 vss rppd w=0.5u l=21u b=9 $ same as the code 0 leg, so that vreg falls to 0 V with the bias off
xfixed_2 fixed_1 fixed_2 vss rppd w=0.5u l=21u b=9
xfixed_3 fixed_2 fixed_3 vss rppd w=0.5u l=21u b=9
xfixed_4 fixed_3 vss vss rppd w=0.5u l=21u b=9

* trim legs, each leg's unit 110 kohm
xleg0_1 tap leg0_1 vss rppd w=0.5u l=21u b=9
xleg0_2 leg0_1 leg0_2 vss rppd w=0.5u l=21u b=9
xleg0_3 leg0_2 leg0_3 vss rppd w=0.5u l=21u b=9
xleg0_4 leg0_3 leg0_switch vss rppd w=0.5u l=21u b=9
xswitch0 leg0_switch trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ widths scale with leg conductance, so ron keeps the steps equal
xleg1_1 tap leg1_1 vss rppd w=0.5u l=21u b=9
xleg1_2 leg1_1 leg1_switch vss rppd w=0.5u l=21u b=9
xswitch1 leg1_switch trim1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xleg2_1 tap leg2_switch vss rppd w=0.5u l=21u b=9
xswitch2 leg2_switch trim2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* estimated wire loads
xwire_gate gate vss cparasitic c=100f
xwire_feedback tap vss cparasitic c=30f
xwire_mirror mirror vss cparasitic c=10f

.ends okefa_regulator
