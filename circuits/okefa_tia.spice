.subckt okefa_tia inp inn outp outn vcm range ib vdd vdd33 vss unit_length=14.16u
* unit_length trims rf in both ranges at once. It is centred for 80 dBOhm at the filter output at tt,
* which is about 0.9 dB below the tia's own transimpedance.

* bias
xbias_diode ib ib vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xbias_mirror bias_n ib vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xbias_nmos bias_n bias_n vss vss sg13_lv_nmos w=10u l=2u ng=2 $ 10 uA in 5u fingers like every copy, wide for a low vdsat at ff and -40 c

* input stage
xpair_p first_p inp tail vss sg13_lv_nmos w=80u l=0.5u ng=16 $ gm/id 26 at 30 uA, the largest share of the tia noise
xpair_n first_n inn tail vss sg13_lv_nmos w=80u l=0.5u ng=16
xtail tail bias_n vss vss sg13_lv_nmos w=60u l=2u ng=12 $ 60 uA
xload_p first_p load_gate vdd vdd sg13_lv_pmos w=10u l=1u ng=5 $ 35 uA, gm/id 6.6, vsg low enough for the cmfb at ss, 85 c and vcm 0.67 v
xload_n first_n load_gate vdd vdd sg13_lv_pmos w=10u l=1u ng=5

* common-mode sense and feedback
* the sense device alone feeds the load diode, so with the outputs low the loads turn off
* and the references pull both first-stage nodes down without help from the input pair
xsense_p outp sense vss rppd w=0.5u l=96u b=0 $ 50 kohm, light against the feedback network
xsense_n outn sense vss rppd w=0.5u l=96u b=0
xcmfb_sense load_gate sense cmfb_tail vss sg13_lv_nmos w=14u l=0.5u ng=7 $ 3.5 times both references, for the 36 to 11 uA split at balance
xcmfb_ref_p first_p vcm cmfb_tail vss sg13_lv_nmos w=2u l=0.5u ng=1 $ l 0.5u for a low vgs at vcm 0.42 v and a light sense node
xcmfb_ref_n first_n vcm cmfb_tail vss sg13_lv_nmos w=2u l=0.5u ng=1
xcmfb_tail cmfb_tail bias_n vss vss sg13_lv_nmos w=50u l=2u ng=10 $ 47 uA, 0.79 of the pair tail for a balance near vcm
xcmfb_diode load_gate load_gate vdd vdd sg13_lv_pmos w=10u l=1u ng=5 $ equal to a load, a fast pole for the cm loop

* class-ab output stage
* each side sinks about 0.83 of the opposite pmos current, and the quiescent current is the
* fixed sink over one less that ratio, so the ratio must stay well below one
xout_pmos_p amp_p first_p vdd vdd sg13_lv_pmos w=60u l=0.2u ng=12 $ 60 uA, gm/id 19, vsg low enough for ss_cold
xout_pmos_n amp_n first_n vdd vdd sg13_lv_pmos w=60u l=0.2u ng=12
xout_fixed_p amp_p bias_n vss vss sg13_lv_nmos w=9u l=2u ng=2 $ 10 uA
xout_fixed_n amp_n bias_n vss vss sg13_lv_nmos w=9u l=2u ng=2
xcopy_p mirror_p first_p vdd vdd sg13_lv_pmos w=6u l=0.2u ng=2 $ a tenth of the output pmos
xcopy_n mirror_n first_n vdd vdd sg13_lv_pmos w=6u l=0.2u ng=2
xmirror_diode_p mirror_p mirror_p vss vss sg13_lv_nmos w=3u l=1u ng=1
xmirror_diode_n mirror_n mirror_n vss vss sg13_lv_nmos w=3u l=1u ng=1
xout_nmos_p amp_p mirror_n vss vss sg13_lv_nmos w=21u l=1u ng=7 $ 50 uA
xout_nmos_n amp_n mirror_p vss vss sg13_lv_nmos w=21u l=1u ng=7

* miller compensation
xmiller_p amp_p zero_p cap_cmim w=24u l=24u $ low-range loop unity near 100 mhz
xmiller_n amp_n zero_n cap_cmim w=24u l=24u
xzero_p zero_p first_p vss rppd w=1u l=9.5u b=0 $ 2.5 kohm, above 1/gm of the cm output stage so both zeros stay left
xzero_n zero_n first_n vss rppd w=1u l=9.5u b=0

* loop probes, a series voltage and a shunt current for each side, wires in a layout
vprobe_p amp_p outp 0
vprobe_n amp_n outn 0
iprobe_p vss outp 0
iprobe_n vss outn 0

* range inverter and level shifter to vdd33
xrange_n range_b range vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xrange_p range_b range vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xshift_down_high range_high33 range_b vss vss sg13_hv_nmos w=4u l=0.45u ng=1 $ outpulls the long pmos with 1.08 v on its gate at ss_cold
xshift_down_low low_gate range vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xshift_up_high range_high33 low_gate vdd33 vdd33 sg13_hv_pmos w=0.5u l=2u ng=1
xshift_up_low low_gate range_high33 vdd33 vdd33 sg13_hv_pmos w=0.5u l=2u ng=1

* high range, rf alone with no switch
xrf_p1 inp rf_p1 vss rppd w=2u l={unit_length} b=0 $ 1.86 kohm unit, three in series
xrf_p2 rf_p1 rf_p2 vss rppd w=2u l={unit_length} b=0
xrf_p3 rf_p2 outn vss rppd w=2u l={unit_length} b=0
xrf_n1 inn rf_n1 vss rppd w=2u l={unit_length} b=0
xrf_n2 rf_n1 rf_n2 vss rppd w=2u l={unit_length} b=0
xrf_n3 rf_n2 outp vss rppd w=2u l={unit_length} b=0

* low range, rf/9 through a thick-oxide switch
* The switch gate swings to vdd33, which leaves it more than 2.3 V of drive with its channel at vcm.
* Its 11 to 26 ohm over the corners and crossings is 2 to 4 percent of rf/9, so the step holds.
xswitch_low_p inp low_gate low_p vss sg13_hv_nmos w=100u l=0.45u ng=10 $ on the input side, where the channel sees no signal swing
xswitch_low_n inn low_gate low_n vss sg13_hv_nmos w=100u l=0.45u ng=10
xrl_p1 low_p outn vss rppd w=2u l={unit_length} b=0 $ three units in parallel
xrl_p2 low_p outn vss rppd w=2u l={unit_length} b=0
xrl_p3 low_p outn vss rppd w=2u l={unit_length} b=0
xrl_n1 low_n outp vss rppd w=2u l={unit_length} b=0
xrl_n2 low_n outp vss rppd w=2u l={unit_length} b=0
xrl_n3 low_n outp vss rppd w=2u l={unit_length} b=0
.ends okefa_tia
