.subckt okefa_nauta inp inn outp outn vreg vss
* a positive v(inp)-v(inn) pushes current into outp and draws it out of outn

* input inverters
* The unit G of 60 uS is reached near 1.16 V at tt, where the overdrive is low enough that G at a
* fixed supply moves about 1.2 times from -40 to 85 C rather than 1.5 times, at 13 per volt of gm/Id.
xin_n outn inp vss vss sg13_lv_nmos w=1.75u l=3u ng=1 $ l 3u for gds, matching and flicker noise
xin_p outn inp vreg vreg sg13_lv_pmos w=8u l=3u ng=2 $ n to p 1:4.6 puts the trip point at 0.46 vreg
xip_n outp inn vss vss sg13_lv_nmos w=1.75u l=3u ng=1
xip_p outp inn vreg vreg sg13_lv_pmos w=8u l=3u ng=2

* output inverters as loads
xlp_n outp outp vss vss sg13_lv_nmos w=0.858u l=3u ng=1 $ half size less 2 percent
xlp_p outp outp vreg vreg sg13_lv_pmos w=3.92u l=3u ng=1
xln_n outn outn vss vss sg13_lv_nmos w=0.858u l=3u ng=1
xln_p outn outn vreg vreg sg13_lv_pmos w=3.92u l=3u ng=1

* cross-coupled output inverters
* These are made 4 percent wider than the loads, so that their negative conductance cancels
* most of the gds of all six inverters. About 0.6 uS is left at tt, 3.4 sigma of its mismatch spread.
xcp_n outp outn vss vss sg13_lv_nmos w=0.893u l=3u ng=1 $ half size plus 2 percent
xcp_p outp outn vreg vreg sg13_lv_pmos w=4.08u l=3u ng=1
xcn_n outn outp vss vss sg13_lv_nmos w=0.893u l=3u ng=1
xcn_p outn outp vreg vreg sg13_lv_pmos w=4.08u l=3u ng=1
.ends
