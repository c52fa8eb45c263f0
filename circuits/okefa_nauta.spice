.subckt okefa_nauta inp inn outp outn vreg vss
* a positive v(inp)-v(inn) pushes current into outp and draws it out of outn

* input inverters
xin_n outn inp vss vss sg13_lv_nmos w=1.5u l=3u ng=1 $ 60 uS of G at vreg 1.30 V, l 3u for gds and matching
xin_p outn inp vreg vreg sg13_lv_pmos w=6u l=3u ng=2 $ n to p 1:4 puts the trip point at 0.46 vreg
xip_n outp inn vss vss sg13_lv_nmos w=1.5u l=3u ng=1 $ as xin_n
xip_p outp inn vreg vreg sg13_lv_pmos w=6u l=3u ng=2 $ as xin_p

* output inverters as loads
xlp_n outp outp vss vss sg13_lv_nmos w=0.735u l=3u ng=1 $ half size less 2.2 percent
xlp_p outp outp vreg vreg sg13_lv_pmos w=2.93u l=3u ng=1
xln_n outn outn vss vss sg13_lv_nmos w=0.735u l=3u ng=1
xln_p outn outn vreg vreg sg13_lv_pmos w=2.93u l=3u ng=1

* cross-coupled output inverters
* These are made 4.5 percent wider than the loads, so that their negative conductance cancels
* most of the gds of all six inverters. About 0.5 uS is left, 3.7 sigma of its mismatch spread.
xcp_n outp outn vss vss sg13_lv_nmos w=0.765u l=3u ng=1 $ half size plus 2.3 percent
xcp_p outp outn vreg vreg sg13_lv_pmos w=3.06u l=3u ng=1
xcn_n outn outp vss vss sg13_lv_nmos w=0.765u l=3u ng=1
xcn_p outn outp vreg vreg sg13_lv_pmos w=3.06u l=3u ng=1
.ends
