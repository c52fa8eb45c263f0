.subckt okefa_replica p0 p1 p2 p3 p4 p5 p6 p7 outip outin outqp outqn enable vreg vrep vdd vss

* enable level shifter onto vreg
xenable_n enable_b enable vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xenable_p enable_b enable vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xshift_pull_a header_gate enable vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ overpowers the latch pmos at ss_cold with vdd 1.08 V
xshift_pull_b shift_b enable_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xshift_latch_a header_gate shift_b vreg vreg sg13_lv_pmos w=0.3u l=0.5u ng=1
xshift_latch_b shift_b header_gate vreg vreg sg13_lv_pmos w=0.3u l=0.5u ng=1

* header
* G moves about 0.2 percent per mV of supply, so the header is wide enough to drop about 0.5 mV at
* code 7 and 0.2 mV at code 0. At 240 um it dropped 2.3 mV and tilted f0 over the codes.
xheader vrep header_gate vreg vreg sg13_lv_pmos w=1200u l=0.13u ng=60

* trip-point reference for the drive's common mode
* The phases average vdd/2, so up to 4 uA flows into this diode, and it sits up to 45 mV above the
* unloaded trip point at code 0 of ss_cold. That moves f0 by less than 0.1 percent.
xtrip_n vtrip vtrip vss vss sg13_lv_nmos w=1.75u l=3u ng=1
xtrip_p vtrip vtrip vrep vrep sg13_lv_pmos w=8u l=3u ng=2
xtrip_decoupling vtrip vss cap_cmim w=18u l=18u $ 0.5 pF

* drive attenuators
* Each input sums three phases 45 degrees apart in the weights 1 : sqrt(2) : 1, which cancels the
* 3rd and 5th harmonics of the squares, and then divides by 16.8 towards vtrip (75 mV peak
* differential at vdd 1.2 V). The capacitors across the resistors cancel the lag of the input gates
* (130 fF) and of the rppd's own capacitance, and the series one is sized further for a lead of
* 1 degree at 2 MHz. That lead cancels the lag of the replica's input cells, so that the output
* phase at 2 MHz follows the single pole whose f0 is read from |H|.
xsum_ip_p7 p7 sum_ip vss rppd w=0.5u l=26.3u b=4 $ 68.4 kohm, weight 1
xsum_ip_p0 p0 sum_ip vss rppd w=0.5u l=18.4u b=4 $ 48.4 kohm, weight sqrt(2)
xsum_ip_p1 p1 sum_ip vss rppd w=0.5u l=26.3u b=4
xseries_ip sum_ip drive_ip vss rppd w=0.5u l=20.2u b=9 $ 106 kohm
xshunt_ip drive_ip vtrip vss rppd w=0.5u l=15.5u b=0 $ 8 kohm, 7.5 kohm seen by the gate
xsum_ip_c7 p7 sum_ip cap_cmim w=4.9u l=4.9u $ 36.8 fF, same time constant as its resistor
xsum_ip_c0 p0 sum_ip cap_cmim w=5.83u l=5.83u $ 51.9 fF
xsum_ip_c1 p1 sum_ip cap_cmim w=4.9u l=4.9u
xseries_ip_c sum_ip drive_ip cap_cmim w=4.43u l=4.43u $ 30.1 fF, sets the lead

xsum_in_p3 p3 sum_in vss rppd w=0.5u l=26.3u b=4
xsum_in_p4 p4 sum_in vss rppd w=0.5u l=18.4u b=4
xsum_in_p5 p5 sum_in vss rppd w=0.5u l=26.3u b=4
xseries_in sum_in drive_in vss rppd w=0.5u l=20.2u b=9
xshunt_in drive_in vtrip vss rppd w=0.5u l=15.5u b=0
xsum_in_c3 p3 sum_in cap_cmim w=4.9u l=4.9u
xsum_in_c4 p4 sum_in cap_cmim w=5.83u l=5.83u
xsum_in_c5 p5 sum_in cap_cmim w=4.9u l=4.9u
xseries_in_c sum_in drive_in cap_cmim w=4.43u l=4.43u

xsum_qp_p1 p1 sum_qp vss rppd w=0.5u l=26.3u b=4
xsum_qp_p2 p2 sum_qp vss rppd w=0.5u l=18.4u b=4
xsum_qp_p3 p3 sum_qp vss rppd w=0.5u l=26.3u b=4
xseries_qp sum_qp drive_qp vss rppd w=0.5u l=20.2u b=9
xshunt_qp drive_qp vtrip vss rppd w=0.5u l=15.5u b=0
xsum_qp_c1 p1 sum_qp cap_cmim w=4.9u l=4.9u
xsum_qp_c2 p2 sum_qp cap_cmim w=5.83u l=5.83u
xsum_qp_c3 p3 sum_qp cap_cmim w=4.9u l=4.9u
xseries_qp_c sum_qp drive_qp cap_cmim w=4.43u l=4.43u

xsum_qn_p5 p5 sum_qn vss rppd w=0.5u l=26.3u b=4
xsum_qn_p6 p6 sum_qn vss rppd w=0.5u l=18.4u b=4
xsum_qn_p7 p7 sum_qn vss rppd w=0.5u l=26.3u b=4
xseries_qn sum_qn drive_qn vss rppd w=0.5u l=20.2u b=9
xshunt_qn drive_qn vtrip vss rppd w=0.5u l=15.5u b=0
xsum_qn_c5 p5 sum_qn cap_cmim w=4.9u l=4.9u
xsum_qn_c6 p6 sum_qn cap_cmim w=5.83u l=5.83u
xsum_qn_c7 p7 sum_qn cap_cmim w=4.9u l=4.9u
xseries_qn_c sum_qn drive_qn cap_cmim w=4.43u l=4.43u

* input cells
xinput_i drive_ip drive_in outip outin vrep vss okefa_nauta_half
xinput_q drive_qp drive_qn outqp outqn vrep vss okefa_nauta_half

* terminations, inputs crossed
xterm_i outin outip outip outin vrep vss okefa_nauta_half
xterm_q outqn outqp outqp outqn vrep vss okefa_nauta_half

* cross cells, Q to I with outputs crossed, then I to Q
* Each direction is one full okefa_nauta, which is two half cells' G. The cross cells alone set f0,
* and the 0.875 um nmos of a half cell carries 0.49 of the full device's current at tt but 0.45 at
* ss_cold, so half cells here put the replica 3.5 percent below the channel at ss_cold.
xcross_qi outqp outqn outin outip vrep vss okefa_nauta
xcross_iq outip outin outqp outqn vrep vss okefa_nauta

* node capacitors, half the units of a section node
* The unit is 26.76 um against the section's 26.8 um, sized on the tracking bench at tt, ss_cold and
* ff_hot. No ADC load sits here.
xcap_ip1 outip outin cap_cmim w=26.76u l=26.76u
xcap_ip2 outip outin cap_cmim w=26.76u l=26.76u
xcap_in1 outin outip cap_cmim w=26.76u l=26.76u
xcap_in2 outin outip cap_cmim w=26.76u l=26.76u
xcap_qp1 outqp outqn cap_cmim w=26.76u l=26.76u
xcap_qp2 outqp outqn cap_cmim w=26.76u l=26.76u
xcap_qn1 outqn outqp cap_cmim w=26.76u l=26.76u
xcap_qn2 outqn outqp cap_cmim w=26.76u l=26.76u

* estimated wire loads, half of the drawn section node's
xwire_i outip outin cparasitic c=50f
xwire_ip outip vss cparasitic c=80f
xwire_in outin vss cparasitic c=80f
xwire_q outqp outqn cparasitic c=50f
xwire_qp outqp vss cparasitic c=80f
xwire_qn outqn vss cparasitic c=80f
.ends
