.subckt okefa_tia inp inn outp outn vcm range ib vdd vdd33 vss unit_length=28.32u
* unit_length trims rf in both ranges at once. It is centred for 80 dBOhm at the filter output at tt,
* which is about 0.9 dB below the tia's own transimpedance. Rf is twice its first 1.86 kohm units,
* with one filter input cell a branch instead of two, which keeps the transimpedance and halves the
* noise of rf and of the input cells referred to the input (noise_high 7.61 to 7.22 pA/rtHz at
* ff_hot); the first stage at twice its current takes it to 6.9 for 0.02 mW more in all, the input
* cell it saves included.

* bias
xbias_diode ib ib vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xbias_mirror bias_n ib vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xbias_nmos bias_n bias_n vss vss sg13_lv_nmos w=10u l=2u ng=2 $ 10 uA in 5u fingers like every copy, wide for a low vdsat at ff and -40 c

* input stage
xpair_p first_p inp tail vss sg13_lv_nmos w=160u l=0.5u ng=32 $ gm/id 26 at 60 uA: with the mixer's 2 kohm a pin, the pair and loads set most of the tia noise
xpair_n first_n inn tail vss sg13_lv_nmos w=160u l=0.5u ng=32
xtail tail bias_n vss vss sg13_lv_nmos w=120u l=2u ng=24 $ 120 uA
xload_p first_p load_gate vdd vdd sg13_lv_pmos w=20u l=1u ng=10 $ about 72 uA with the floating pair's 5 uA, gm/id 6.3, vsg low enough for the cmfb at ss, 85 c and vcm 0.67 v
xload_n first_n load_gate vdd vdd sg13_lv_pmos w=20u l=1u ng=10

* common-mode sense and feedback
* the sense device alone feeds the load diode, so with the outputs low the loads turn off
* and the references pull both first-stage nodes down without help from the input pair
xsense_p outp sense vss rppd w=0.5u l=96u b=0 $ 50 kohm, light against the feedback network
xsense_n outn sense vss rppd w=0.5u l=96u b=0
xcmfb_sense load_gate sense cmfb_tail vss sg13_lv_nmos w=28u l=0.5u ng=14 $ 5.4 times both references, for the 80 to 14 uA split at balance
xcmfb_ref_p first_p vcm cmfb_tail vss sg13_lv_nmos w=2.6u l=0.5u ng=2 $ l 0.5u for a low vgs at vcm 0.42 v and a light sense node
xcmfb_ref_n first_n vcm cmfb_tail vss sg13_lv_nmos w=2.6u l=0.5u ng=2
xcmfb_tail cmfb_tail bias_n vss vss sg13_lv_nmos w=100u l=2u ng=20 $ 94 uA
xcmfb_diode load_gate load_gate vdd vdd sg13_lv_pmos w=20u l=1u ng=10 $ equal to a load, a fast pole for the cm loop

* class-ab output stage
* A floating pair between the two output gates holds their sum of gate voltages to that of the
* stacks below, so each output idles at 8 times a stack's 5 uA and can source or sink many times that.
* At ss_cold the pmos loop is the tight one: 0.50 V for the output pmos and 0.44 V for the floating
* pmos leave 0.15 V for the stack sink under 1.08 V, and the floating pair keeps 0.17 V across it.
xout_pmos_p amp_p first_p vdd vdd sg13_lv_pmos w=48u l=0.3u ng=8 $ 49 uA at gm/id 17, 250 uA for 0.1 v more vsg, l 0.3u so that its vds moves the ratio little
xout_pmos_n amp_n first_n vdd vdd sg13_lv_pmos w=48u l=0.3u ng=8
xout_nmos_p amp_p sink_gate_p vss vss sg13_lv_nmos w=16u l=0.5u ng=8 $ 49 uA at gm/id 15, vgs 0.42 v at ss_cold
xout_nmos_n amp_n sink_gate_n vss vss sg13_lv_nmos w=16u l=0.5u ng=8

* floating class-ab control
* The floating pmos and its stack copy have their wells on their sources. On vdd the body effect
* added 80 mV at ss_cold and put the stack sink into triode.
xfloat_pmos_p sink_gate_p float_pbias first_p first_p sg13_lv_pmos w=20u l=0.5u ng=4 $ 2.5 uA in weak inversion for a low vsg
xfloat_nmos_p first_p float_nbias sink_gate_p vss sg13_lv_nmos w=5u l=0.5u ng=1 $ 2.5 uA
xfloat_sink_p sink_gate_p bias_n vss vss sg13_lv_nmos w=5u l=2u ng=1 $ 5 uA, long for a low gm because its noise reaches first_p
xfloat_pmos_n sink_gate_n float_pbias first_n first_n sg13_lv_pmos w=20u l=0.5u ng=4
xfloat_nmos_n first_n float_nbias sink_gate_n vss sg13_lv_nmos w=5u l=0.5u ng=1
xfloat_sink_n sink_gate_n bias_n vss vss sg13_lv_nmos w=5u l=2u ng=1

* translinear stacks
xstack_pmos_out stack_p stack_p vdd vdd sg13_lv_pmos w=6u l=0.3u ng=1 $ one finger of the output pmos
xstack_pmos_float float_pbias float_pbias stack_p stack_p sg13_lv_pmos w=40u l=0.5u ng=8 $ twice the floating pmos at twice its current
xstack_sink float_pbias bias_n vss vss sg13_lv_nmos w=5u l=2u ng=1 $ 5 uA
xstack_source float_nbias ib vdd vdd sg13_lv_pmos w=2u l=1u ng=1 $ 5 uA
xstack_nmos_float float_nbias float_nbias stack_n vss sg13_lv_nmos w=10u l=0.5u ng=2 $ twice the floating nmos
xstack_nmos_out stack_n stack_n vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ one finger of the output nmos

* miller compensation
xmiller_p amp_p zero_p cap_cmim w=34u l=34u $ twice the area for twice the input gm, low-range loop unity near 100 mhz
xmiller_n amp_n zero_n cap_cmim w=34u l=34u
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
xrf_p1 inp rf_p1 vss rppd w=2u l={unit_length} b=0 $ about 3.7 kohm unit, three in series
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
