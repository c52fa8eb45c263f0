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
xlp_n outp outp vss vss sg13_lv_nmos w=0.86u l=3u ng=1 $ half size less 1.7 percent
xlp_p outp outp vreg vreg sg13_lv_pmos w=3.94u l=3u ng=1
xln_n outn outn vss vss sg13_lv_nmos w=0.86u l=3u ng=1
xln_p outn outn vreg vreg sg13_lv_pmos w=3.94u l=3u ng=1

* cross-coupled output inverters
* These are made 3 to 3.5 percent wider than the loads, so that their negative conductance cancels
* most of the gds of all six inverters. About 0.8 uS is left at tt and 0.6 uS at ss_cold, where the
* gds is least, so that every mismatch sample keeps a positive output conductance.
xcp_n outp outn vss vss sg13_lv_nmos w=0.89u l=3u ng=1 $ half size plus 1.7 percent
xcp_p outp outn vreg vreg sg13_lv_pmos w=4.06u l=3u ng=1
xcn_n outn outp vss vss sg13_lv_nmos w=0.89u l=3u ng=1
xcn_p outn outp vreg vreg sg13_lv_pmos w=4.06u l=3u ng=1
.ends
