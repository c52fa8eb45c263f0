.subckt okefa_tune inip inin inqp inqn vrep p0 p2 p4 p6 detector_en dump strobe decision fine5 fine4 fine3 fine2 fine1 fine0 fine_en ib vref tap vdd vdd33 vss

* transconductor bias
* A self-biased inverter on vrep sets the footers, so that the currents track the cells' own.
xref_n trip_ref trip_ref vss vss sg13_lv_nmos w=0.22u l=1u ng=1
xref_p trip_ref trip_ref vrep vrep sg13_lv_pmos w=1u l=1u ng=1

* i transconductor
* Each half of each inverter keeps its own drain, and the commutation steers it as a cascode.
* At l 1u the two halves lag 0.08 degrees at 2 MHz in an ac run at tt, against 0.54 at the cells' 3u.
xgi_pn dn_ip inip foot_i vss sg13_lv_nmos w=2u l=1u ng=1 $ wide for the footer's drop, gm 37 uS
xgi_pp dp_ip inip vrep vrep sg13_lv_pmos w=1u l=1u ng=1
xgi_nn dn_in inin foot_i vss sg13_lv_nmos w=2u l=1u ng=1
xgi_np dp_in inin vrep vrep sg13_lv_pmos w=1u l=1u ng=1
xfoot_i foot_i trip_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 $ 3.5 times the reference current, the bleeders take the excess
xbleed_ip foot_i sum_p vrep vrep sg13_lv_pmos w=0.5u l=1u ng=1 $ common-mode feedback from the virtual ground
xbleed_in foot_i sum_n vrep vrep sg13_lv_pmos w=0.5u l=1u ng=1

* q transconductor
xgq_pn dn_qp inqp foot_q vss sg13_lv_nmos w=2u l=1u ng=1
xgq_pp dp_qp inqp vrep vrep sg13_lv_pmos w=1u l=1u ng=1
xgq_nn dn_qn inqn foot_q vss sg13_lv_nmos w=2u l=1u ng=1
xgq_np dp_qn inqn vrep vrep sg13_lv_pmos w=1u l=1u ng=1
xfoot_q foot_q trip_ref vss vss sg13_lv_nmos w=1u l=1u ng=1
xbleed_qp foot_q sum_p vrep vrep sg13_lv_pmos w=0.5u l=1u ng=1
xbleed_qn foot_q sum_n vrep vrep sg13_lv_pmos w=0.5u l=1u ng=1

* phase gating
* The gates are wide because their delay adds straight to the phase, 0.72 degrees per ns.
xon0_nand_pa on0_b p0 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xon0_nand_pb on0_b detector_en vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xon0_nand_na on0_b p0 on0_stack vss sg13_lv_nmos w=3u l=0.13u ng=1
xon0_nand_nb on0_stack detector_en vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xon0_inv_p on0 on0_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xon0_inv_n on0 on0_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xon2_nand_pa on2_b p2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xon2_nand_pb on2_b detector_en vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xon2_nand_na on2_b p2 on2_stack vss sg13_lv_nmos w=3u l=0.13u ng=1
xon2_nand_nb on2_stack detector_en vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xon2_inv_p on2 on2_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xon2_inv_n on2 on2_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xon4_nand_pa on4_b p4 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xon4_nand_pb on4_b detector_en vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xon4_nand_na on4_b p4 on4_stack vss sg13_lv_nmos w=3u l=0.13u ng=1
xon4_nand_nb on4_stack detector_en vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xon4_inv_p on4 on4_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xon4_inv_n on4 on4_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xon6_nand_pa on6_b p6 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xon6_nand_pb on6_b detector_en vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xon6_nand_na on6_b p6 on6_stack vss sg13_lv_nmos w=3u l=0.13u ng=1
xon6_nand_nb on6_stack detector_en vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xon6_inv_p on6 on6_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xon6_inv_n on6 on6_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* commutation, i times the sign of sin and minus q times the sign of cos
* A positive i pushes current into the drains on inin's side. Each steering device carries a
* forced current, so it has no dead zone at ss_cold, and the hand-over is centred where its gate
* crosses its partner's. A vgs mismatch between partners steps the input drain with the phase,
* and the input's gds turns that into an error that is not chopped, so they are not minimum size.
xsi_pn sum_p on2 dn_in vss sg13_lv_nmos w=1u l=0.25u ng=1
xsi_pp dp_in on2_b sum_p vdd sg13_lv_pmos w=2u l=0.25u ng=1
xsi_nn sum_n on2 dn_ip vss sg13_lv_nmos w=1u l=0.25u ng=1
xsi_np dp_ip on2_b sum_n vdd sg13_lv_pmos w=2u l=0.25u ng=1
xci_pn sum_n on6 dn_in vss sg13_lv_nmos w=1u l=0.25u ng=1
xci_pp dp_in on6_b sum_n vdd sg13_lv_pmos w=2u l=0.25u ng=1
xci_nn sum_p on6 dn_ip vss sg13_lv_nmos w=1u l=0.25u ng=1
xci_np dp_ip on6_b sum_p vdd sg13_lv_pmos w=2u l=0.25u ng=1
xsq_pn sum_p on4 dn_qn vss sg13_lv_nmos w=1u l=0.25u ng=1
xsq_pp dp_qn on4_b sum_p vdd sg13_lv_pmos w=2u l=0.25u ng=1
xsq_nn sum_n on4 dn_qp vss sg13_lv_nmos w=1u l=0.25u ng=1
xsq_np dp_qp on4_b sum_n vdd sg13_lv_pmos w=2u l=0.25u ng=1
xcq_pn sum_n on0 dn_qn vss sg13_lv_nmos w=1u l=0.25u ng=1
xcq_pp dp_qn on0_b sum_n vdd sg13_lv_pmos w=2u l=0.25u ng=1
xcq_nn sum_p on0 dn_qp vss sg13_lv_nmos w=1u l=0.25u ng=1
xcq_np dp_qp on0_b sum_p vdd sg13_lv_pmos w=2u l=0.25u ng=1

* integrator
* A Nauta cell with crossed feedback capacitors holds sum_p and sum_n as a virtual ground. On a bare
* capacitor the transconductors' output conductance loses most of the charge over the 2 us window.
xamp sum_p sum_n int_p int_n vrep vss okefa_nauta
xcf_p sum_n int_p cap_cmim w=21.6u l=21.6u $ 0.7 pF, 170 mV at 0.5 percent of f0; bottom plate on the amplifier output
xcf_n sum_p int_n cap_cmim w=21.6u l=21.6u

* dump
* The reset switches sit across the feedback capacitors, so in reset the amplifier holds the
* virtual ground as it does in a window, and no charge is left on its input capacitance. They are
* hv, with gates at vdd33, because a vdd gate leaves no overdrive at the cells' trip point at ss_cold.
xdump_inv_p dump_b dump vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdump_inv_n dump_b dump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xshift_down_high dump_high dump_b vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xshift_down_low dump_low dump vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xshift_up_high dump_high dump_low vdd33 vdd33 sg13_hv_pmos w=0.5u l=2u ng=1
xshift_up_low dump_low dump_high vdd33 vdd33 sg13_hv_pmos w=0.5u l=2u ng=1
xdump_p int_p dump_high sum_n vss sg13_hv_nmos w=4u l=0.45u ng=1 $ wide, the reset carries the window's current
xdump_n int_n dump_high sum_p vss sg13_hv_nmos w=4u l=0.45u ng=1

* comparator clock
xclk_nand_pa clock_b strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xclk_nand_pb clock_b detector_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xclk_nand_na clock_b strobe clock_stack vss sg13_lv_nmos w=1u l=0.13u ng=1
xclk_nand_nb clock_stack detector_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xclk_inv_p clock clock_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xclk_inv_n clock clock_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* comparator inputs
* The latch reads the voltage across the feedback capacitors, int_p - sum_n against int_n - sum_p,
* through two pairs. Each input is coupled through a capacitor clamped to trip_ref in reset, so
* both pairs sit at one common mode and weigh the virtual ground's ripple at the strobe equally.
xcouple_int_p latch_int_p int_p cap_cmim w=8u l=8u $ 96 fF against 18 fF of gate
xcouple_int_n latch_int_n int_n cap_cmim w=8u l=8u
xcouple_sum_p latch_sum_p sum_p cap_cmim w=8u l=8u
xcouple_sum_n latch_sum_n sum_n cap_cmim w=8u l=8u
xclamp_int_p_n latch_int_p dump trip_ref vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xclamp_int_p_p latch_int_p dump_b trip_ref vdd sg13_lv_pmos w=1u l=0.13u ng=1
xclamp_int_n_n latch_int_n dump trip_ref vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xclamp_int_n_p latch_int_n dump_b trip_ref vdd sg13_lv_pmos w=1u l=0.13u ng=1
xclamp_sum_p_n latch_sum_p dump trip_ref vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xclamp_sum_p_p latch_sum_p dump_b trip_ref vdd sg13_lv_pmos w=1u l=0.13u ng=1
xclamp_sum_n_n latch_sum_n dump trip_ref vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xclamp_sum_n_p latch_sum_n dump_b trip_ref vdd sg13_lv_pmos w=1u l=0.13u ng=1

* strongarm latch
xlatch_tail latch_tail clock vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xlatch_int_p latch_dp latch_int_p latch_tail vss sg13_lv_nmos w=4u l=0.5u ng=2 $ 2 um2 per device, a few mV against 290 mV per degree
xlatch_sum_p latch_dp latch_sum_p latch_tail vss sg13_lv_nmos w=4u l=0.5u ng=2
xlatch_int_n latch_dn latch_int_n latch_tail vss sg13_lv_nmos w=4u l=0.5u ng=2
xlatch_sum_n latch_dn latch_sum_n latch_tail vss sg13_lv_nmos w=4u l=0.5u ng=2
xlatch_np latch_op latch_on latch_dp vss sg13_lv_nmos w=1u l=0.13u ng=1
xlatch_nn latch_on latch_op latch_dn vss sg13_lv_nmos w=1u l=0.13u ng=1
xlatch_pp latch_op latch_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatch_pn latch_on latch_op vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xreset_op latch_op clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xreset_on latch_on clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xreset_dp latch_dp clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xreset_dn latch_dn clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* set-reset stage, cleared while detector_en is low
* Both gates are nand3, the set one with a tied input, so that the latch outputs see equal loads.
xset_pa held latch_op vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xset_pb held held_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xset_pc held vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xset_na held latch_op set_stack_1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xset_nb set_stack_1 held_b set_stack_2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xset_nc set_stack_2 vdd vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xclear_pa held_b latch_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xclear_pb held_b held vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xclear_pc held_b detector_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xclear_na held_b latch_on clear_stack_1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xclear_nb clear_stack_1 held clear_stack_2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xclear_nc clear_stack_2 detector_en vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xout_p decision held_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xout_n decision held_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* dac enable, and its level shifter to vdd33
xen_inv_p fine_en_b fine_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xen_inv_n fine_en_b fine_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xen_down_high enable_high fine_en_b vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xen_down_low enable_low fine_en vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xen_up_high enable_high enable_low vdd33 vdd33 sg13_hv_pmos w=0.5u l=2u ng=1
xen_up_low enable_low enable_high vdd33 vdd33 sg13_hv_pmos w=0.5u l=2u ng=1

* dac bias, 1 uA sunk at ib
xbias_diode ib ib vdd33 vdd33 sg13_hv_pmos w=2u l=4u ng=1
xbias_copy tail_feed ib vdd33 vdd33 sg13_hv_pmos w=2u l=4u ng=1
xtail_switch tail_feed enable_high tail_bias vss sg13_hv_nmos w=2u l=0.45u ng=1 $ gate at vdd33, a vdd gate starves the tail at ss_cold
xtail_diode tail_bias tail_bias vss vss sg13_lv_nmos w=1u l=4u ng=1
xtail amp_tail tail_bias vss vss sg13_lv_nmos w=1u l=4u ng=1
xtail_off tail_bias fine_en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* unit current
* A follower loop holds vref across xunit_resistor, 29 lengths of the regulator's top resistor,
* so that a fine step of vreg is vref/(29*32), 1.19 mV, and follows no resistor corner.
xunit_ref unit_mirror vref amp_tail vss sg13_hv_nmos w=10u l=1u ng=1 $ weak inversion at 0.5 uA, inputs at vref
xunit_sense unit_gate unit_sense amp_tail vss sg13_hv_nmos w=10u l=1u ng=1
xunit_load_diode unit_mirror unit_mirror vdd33 vdd33 sg13_hv_pmos w=2u l=2u ng=1
xunit_load unit_gate unit_mirror vdd33 vdd33 sg13_hv_pmos w=2u l=2u ng=1
xunit_follower unit_drain unit_gate unit_sense vss sg13_hv_nmos w=4u l=1u ng=1
xunit_resistor unit_sense vss vss rppd w=0.5u l=27.1u b=57 $ 820 kohm, 1.35 uA at vref
xunit_compensation unit_gate vss cap_cmim w=26u l=26u $ 1 pF, dominant pole of the follower loop
xunit_off unit_gate fine_en_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* fixed source, 32 units into the tap
xunit_diode unit_drain unit_drain vdd33 vdd33 sg13_hv_pmos w=8u l=8u ng=2 $ large for matching, the span follows its copies
xsource tap unit_drain vdd33 vdd33 sg13_hv_pmos w=8u l=8u ng=2
xsink_copy switch_supply unit_drain vdd33 vdd33 sg13_hv_pmos w=8u l=8u ng=2

* binary sinks, unit 0.3u by 10u
* A replica switch above the diode sets switch_supply, and the switch gates are driven to it, so
* every sink drain sits at the diode's own drain voltage. In weak inversion a drain mismatch of
* half a volt would otherwise move the ratio by over 10 percent.
xsink_replica switch_supply switch_supply sink_bias vss sg13_lv_nmos w=9.6u l=1u ng=32
xsink_diode sink_bias sink_bias vss vss sg13_lv_nmos w=9.6u l=10u ng=32
xbit0 bit0_drain sink_bias vss vss sg13_lv_nmos w=0.3u l=10u ng=1
xbit1 bit1_drain sink_bias vss vss sg13_lv_nmos w=0.6u l=10u ng=2
xbit2 bit2_drain sink_bias vss vss sg13_lv_nmos w=1.2u l=10u ng=4
xbit3 bit3_drain sink_bias vss vss sg13_lv_nmos w=2.4u l=10u ng=8
xbit4 bit4_drain sink_bias vss vss sg13_lv_nmos w=4.8u l=10u ng=16
xbit5 bit5_drain sink_bias vss vss sg13_lv_nmos w=9.6u l=10u ng=32

* off state
* With fine_en low an hv pmos opens every sink path at the tap, because lv sinks with their gates
* at 0 V still leak about a nanoampere there at tt.
xsink_enable tap fine_en_b sink_rail tap sg13_hv_pmos w=2u l=0.45u ng=1 $ own well on the tap
xsink_off sink_bias fine_en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsupply_off switch_supply fine_en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* bit switches
* An off bit keeps its sink running into vdd, so its drain stays up and the switch to the tap sees
* a negative vgs; at ff_hot an lv switch at 0 V vgs leaks about 15 nA/um.
xswitch0 sink_rail gate0 bit0_drain vss sg13_lv_nmos w=0.3u l=1u ng=1
xswitch1 sink_rail gate1 bit1_drain vss sg13_lv_nmos w=0.6u l=1u ng=2
xswitch2 sink_rail gate2 bit2_drain vss sg13_lv_nmos w=1.2u l=1u ng=4
xswitch3 sink_rail gate3 bit3_drain vss sg13_lv_nmos w=2.4u l=1u ng=8
xswitch4 sink_rail gate4 bit4_drain vss sg13_lv_nmos w=4.8u l=1u ng=16
xswitch5 sink_rail gate5 bit5_drain vss sg13_lv_nmos w=9.6u l=1u ng=32
xbypass0 vdd bypass0 bit0_drain vss sg13_lv_nmos w=0.3u l=1u ng=1
xbypass1 vdd bypass1 bit1_drain vss sg13_lv_nmos w=0.6u l=1u ng=2
xbypass2 vdd bypass2 bit2_drain vss sg13_lv_nmos w=1.2u l=1u ng=4
xbypass3 vdd bypass3 bit3_drain vss sg13_lv_nmos w=2.4u l=1u ng=8
xbypass4 vdd bypass4 bit4_drain vss sg13_lv_nmos w=4.8u l=1u ng=16
xbypass5 vdd bypass5 bit5_drain vss sg13_lv_nmos w=9.6u l=1u ng=32

* switch gate drivers, the second stage on switch_supply
xdrive0_b_p fine0_b fine0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xdrive0_b_n fine0_b fine0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdrive0_p gate0 fine0_b switch_supply vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xdrive0_n gate0 fine0_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbypass0_p bypass0 fine0 switch_supply vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xbypass0_n bypass0 fine0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdrive1_b_p fine1_b fine1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xdrive1_b_n fine1_b fine1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdrive1_p gate1 fine1_b switch_supply vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xdrive1_n gate1 fine1_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbypass1_p bypass1 fine1 switch_supply vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xbypass1_n bypass1 fine1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdrive2_b_p fine2_b fine2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xdrive2_b_n fine2_b fine2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdrive2_p gate2 fine2_b switch_supply vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xdrive2_n gate2 fine2_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbypass2_p bypass2 fine2 switch_supply vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xbypass2_n bypass2 fine2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdrive3_b_p fine3_b fine3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xdrive3_b_n fine3_b fine3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdrive3_p gate3 fine3_b switch_supply vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xdrive3_n gate3 fine3_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbypass3_p bypass3 fine3 switch_supply vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xbypass3_n bypass3 fine3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdrive4_b_p fine4_b fine4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xdrive4_b_n fine4_b fine4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdrive4_p gate4 fine4_b switch_supply vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xdrive4_n gate4 fine4_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbypass4_p bypass4 fine4 switch_supply vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xbypass4_n bypass4 fine4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdrive5_b_p fine5_b fine5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xdrive5_b_n fine5_b fine5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdrive5_p gate5 fine5_b switch_supply vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xdrive5_n gate5 fine5_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbypass5_p bypass5 fine5 switch_supply vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xbypass5_n bypass5 fine5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* estimated wire loads of the latch, which also keep its regeneration within reach of the
* simulator's timestep at ss_cold
xwire_latch_op latch_op vss cparasitic c=3f
xwire_latch_on latch_on vss cparasitic c=3f
xwire_latch_dp latch_dp vss cparasitic c=3f
xwire_latch_dn latch_dn vss cparasitic c=3f
xwire_latch_tail latch_tail vss cparasitic c=3f
xwire_held held vss cparasitic c=2f
xwire_held_b held_b vss cparasitic c=2f

.ends okefa_tune
