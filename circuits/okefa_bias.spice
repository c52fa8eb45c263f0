.subckt okefa_bias ibias en ib_tia_i ib_tia_q ib_reg ib_tune vdd vss

* input diode
* the cascode gates sit on en, so the lv diode alone sets the pin voltage
* and en low also opens every output at its cascode
xdiode_cascode ibias en diode_drain vss sg13_hv_nmos w=10u l=1u ng=2 $ wide for low vgs, keeps the lv drains under 0.7 V
xdiode diode_drain ibias vss vss sg13_lv_nmos w=4u l=2u ng=2 $ gm/id 10, l 2u for matching

* mirror outputs
xtia_i_cascode ib_tia_i en tia_i_drain vss sg13_hv_nmos w=10u l=1u ng=2
xtia_i tia_i_drain ibias vss vss sg13_lv_nmos w=4u l=2u ng=2
xtia_q_cascode ib_tia_q en tia_q_drain vss sg13_hv_nmos w=10u l=1u ng=2
xtia_q tia_q_drain ibias vss vss sg13_lv_nmos w=4u l=2u ng=2
xreg_cascode ib_reg en reg_drain vss sg13_hv_nmos w=10u l=1u ng=2 $ hv, its drain reaches the 3.3 V domain
xreg reg_drain ibias vss vss sg13_lv_nmos w=4u l=2u ng=2
xtune_cascode ib_tune en tune_drain vss sg13_hv_nmos w=1u l=1u ng=1
xtune tune_drain ibias vss vss sg13_lv_nmos w=0.4u l=2u ng=1 $ a tenth, 1 uA for the fine dac's follower

* enable
xen_inv_p en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xen_inv_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpull_down ibias en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ holds the pin at a few mV while it takes the 10 uA

* estimated wire loads
xwire_mirror_gate ibias vss cparasitic c=20f

.ends okefa_bias
