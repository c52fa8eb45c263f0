.subckt okefa_tia inp inn outp outn vcm range ib vdd vss unit_length=11.35u
* unit_length trims rf in both ranges at once

* bias
xbias_diode ib ib vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xbias_mirror bias_n ib vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xbias_nmos bias_n bias_n vss vss sg13_lv_nmos w=5u l=2u ng=1 $ 10 uA unit, l 2u so the tails copy it over their vds

* input stage
xpair_p first_p inp tail vss sg13_lv_nmos w=40u l=1u ng=8 $ gm/id 21 at 25 uA, vgs 0.3 v leaves the tail its headroom
xpair_n first_n inn tail vss sg13_lv_nmos w=40u l=1u ng=8
xtail tail bias_n vss vss sg13_lv_nmos w=25u l=2u ng=5 $ 50 uA
xload_p first_p load_gate vdd vdd sg13_lv_pmos w=6u l=1u ng=3 $ 29 uA, gm/id 5.6 for noise
xload_n first_n load_gate vdd vdd sg13_lv_pmos w=6u l=1u ng=3

* common-mode sense and feedback
* the sense device alone feeds the load diode, so with the outputs low the loads turn off
* and the references pull both first-stage nodes down without help from the input pair
xsense_p outp sense vss rppd w=0.5u l=96u b=0 $ 50 kohm, light against the feedback network
xsense_n outn sense vss rppd w=0.5u l=96u b=0
xcmfb_sense load_gate sense cmfb_tail vss sg13_lv_nmos w=14u l=1u ng=7 $ 3.5 times both references, for the 29.5 to 8.6 uA split at balance
xcmfb_ref_p first_p vcm cmfb_tail vss sg13_lv_nmos w=2u l=1u ng=1 $ gm/id 14, keeps the tail out of triode
xcmfb_ref_n first_n vcm cmfb_tail vss sg13_lv_nmos w=2u l=1u ng=1
xcmfb_tail cmfb_tail bias_n vss vss sg13_lv_nmos w=20u l=2u ng=4 $ 38 uA
xcmfb_diode load_gate load_gate vdd vdd sg13_lv_pmos w=6u l=1u ng=3 $ equal to a load, a fast pole for the cm loop

* class-ab output stage
* each side sinks about 0.83 of the opposite pmos current, and the quiescent current is the
* fixed sink over one less that ratio, so the ratio must stay well below one
xout_pmos_p amp_p first_p vdd vdd sg13_lv_pmos w=60u l=0.2u ng=12 $ 83 uA, gm/id 17, vsg low enough for ss_cold
xout_pmos_n amp_n first_n vdd vdd sg13_lv_pmos w=60u l=0.2u ng=12
xout_fixed_p amp_p bias_n vss vss sg13_lv_nmos w=6u l=2u ng=1 $ 14 uA
xout_fixed_n amp_n bias_n vss vss sg13_lv_nmos w=6u l=2u ng=1
xcopy_p mirror_p first_p vdd vdd sg13_lv_pmos w=6u l=0.2u ng=2 $ a tenth of the output pmos
xcopy_n mirror_n first_n vdd vdd sg13_lv_pmos w=6u l=0.2u ng=2
xmirror_diode_p mirror_p mirror_p vss vss sg13_lv_nmos w=3u l=1u ng=1
xmirror_diode_n mirror_n mirror_n vss vss sg13_lv_nmos w=3u l=1u ng=1
xout_nmos_p amp_p mirror_n vss vss sg13_lv_nmos w=21u l=1u ng=7 $ 69 uA
xout_nmos_n amp_n mirror_p vss vss sg13_lv_nmos w=21u l=1u ng=7

* miller compensation
xmiller_p amp_p zero_p cap_cmim w=22u l=22u $ gbw about 90 mhz
xmiller_n amp_n zero_n cap_cmim w=22u l=22u
xzero_p zero_p first_p vss rppd w=1u l=9.5u b=0 $ 2.5 kohm, above 1/gm of the cm output stage so both zeros stay left
xzero_n zero_n first_n vss rppd w=1u l=9.5u b=0

* loop probes, a series voltage and a shunt current for each side, wires in a layout
vprobe_p amp_p outp 0
vprobe_n amp_n outn 0
iprobe_p vss outp 0
iprobe_n vss outn 0

* range inverter
xrange_n range_b range vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xrange_p range_b range vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* feedback, always-on gates
xgate_high_pn inp vdd high_p vss sg13_lv_nmos w=4u l=0.13u ng=1 $ about 1 kohm with its pmos at vcm
xgate_high_pp inp vss high_p vdd sg13_lv_pmos w=8u l=0.13u ng=2
xgate_high_nn inn vdd high_n vss sg13_lv_nmos w=4u l=0.13u ng=1
xgate_high_np inn vss high_n vdd sg13_lv_pmos w=8u l=0.13u ng=2
xrf_p1 high_p rf_p1 vss rppd w=2u l={unit_length} b=0 $ 1.5 kohm unit, three in series
xrf_p2 rf_p1 rf_p2 vss rppd w=2u l={unit_length} b=0
xrf_p3 rf_p2 outn vss rppd w=2u l={unit_length} b=0
xrf_n1 high_n rf_n1 vss rppd w=2u l={unit_length} b=0
xrf_n2 rf_n1 rf_n2 vss rppd w=2u l={unit_length} b=0
xrf_n3 rf_n2 outp vss rppd w=2u l={unit_length} b=0

* low range, nine times the gates and a ninth of the resistance
xgate_low_pn inp range_b low_p vss sg13_lv_nmos w=36u l=0.13u ng=9
xgate_low_pp inp range low_p vdd sg13_lv_pmos w=72u l=0.13u ng=18
xgate_low_nn inn range_b low_n vss sg13_lv_nmos w=36u l=0.13u ng=9
xgate_low_np inn range low_n vdd sg13_lv_pmos w=72u l=0.13u ng=18
xrl_p1 low_p outn vss rppd w=2u l={unit_length} b=0 $ three units in parallel
xrl_p2 low_p outn vss rppd w=2u l={unit_length} b=0
xrl_p3 low_p outn vss rppd w=2u l={unit_length} b=0
xrl_n1 low_n outp vss rppd w=2u l={unit_length} b=0
xrl_n2 low_n outp vss rppd w=2u l={unit_length} b=0
xrl_n3 low_n outp vss rppd w=2u l={unit_length} b=0
.ends okefa_tia
