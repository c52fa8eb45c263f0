.subckt okefa_nauta_half inp inn outp outn vreg vss
* okefa_nauta with every width halved and every length and finger count kept, for the same trip
* point and about half the G and device capacitance at the same supply. The narrow nmos makes G
* 0.507 of the full cell's at tt and 0.49 at ss_cold, so it serves where G sets no frequency.

* input inverters
xin_n outn inp vss vss sg13_lv_nmos w=0.875u l=3u ng=1
xin_p outn inp vreg vreg sg13_lv_pmos w=4u l=3u ng=2
xip_n outp inn vss vss sg13_lv_nmos w=0.875u l=3u ng=1
xip_p outp inn vreg vreg sg13_lv_pmos w=4u l=3u ng=2

* output inverters as loads
xlp_n outp outp vss vss sg13_lv_nmos w=0.43u l=3u ng=1
xlp_p outp outp vreg vreg sg13_lv_pmos w=1.97u l=3u ng=1
xln_n outn outn vss vss sg13_lv_nmos w=0.43u l=3u ng=1
xln_p outn outn vreg vreg sg13_lv_pmos w=1.97u l=3u ng=1

* cross-coupled output inverters
xcp_n outp outn vss vss sg13_lv_nmos w=0.445u l=3u ng=1
xcp_p outp outn vreg vreg sg13_lv_pmos w=2.03u l=3u ng=1
xcn_n outn outp vss vss sg13_lv_nmos w=0.445u l=3u ng=1
xcn_p outn outp vreg vreg sg13_lv_pmos w=2.03u l=3u ng=1
.ends
