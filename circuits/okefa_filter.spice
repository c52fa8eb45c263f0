.subckt okefa_filter iinp iinn qinp qinn ioutp ioutn qoutp qoutn vcm vreg vss

* input cells, 1 unit per branch: the tia's rf is twice the first, so one cell keeps the
* transimpedance, and its noise, referred to the input, is half that of two
xini1 iinp iinn i1p i1n vreg vss okefa_nauta
xinq1 qinp qinn q1p q1n vreg vss okefa_nauta

* node 1: termination and gyrator from the inductor node
xnode1 i1n i1p iln ilp q1n q1p qln qlp i1p i1n q1p q1n vreg vss okefa_section

* inductor node: from node 1, and from node 3 inverted
xnodel i1p i1n ioutn ioutp q1p q1n qoutn qoutp ilp iln qlp qln vreg vss okefa_section

* inductor node, second half of its cross cells and capacitors
xlqi1 qlp qln iln ilp vreg vss okefa_nauta
xlqi2 qlp qln iln ilp vreg vss okefa_nauta
xliq1 ilp iln qlp qln vreg vss okefa_nauta
xliq2 ilp iln qlp qln vreg vss okefa_nauta
xclip ilp iln cap_cmim w=53.6u l=53.6u $ same as a section, doubles the inductor node
xclin iln ilp cap_cmim w=53.6u l=53.6u
xclqp qlp qln cap_cmim w=53.6u l=53.6u
xclqn qln qlp cap_cmim w=53.6u l=53.6u

* node 3: from the inductor node, and termination
xnode3 ilp iln ioutn ioutp qlp qln qoutn qoutp ioutp ioutn qoutp qoutn vreg vss okefa_section

* common-mode replica
xrep_n vcm vcm vss vss sg13_lv_nmos w=1.75u l=3u ng=1 $ input inverter sizing, so vcm is the cells' trip point
xrep_p vcm vcm vreg vreg sg13_lv_pmos w=8u l=3u ng=2

* estimated wire loads between the sections, whose own wiring is extracted
xwire_i1p i1p vss cparasitic c=30f $ about 300 um of metal 2 to 3 from section to section
xwire_i1n i1n vss cparasitic c=30f
xwire_q1p q1p vss cparasitic c=30f
xwire_q1n q1n vss cparasitic c=30f
xwire_ilp ilp vss cparasitic c=30f
xwire_iln iln vss cparasitic c=30f
xwire_qlp qlp vss cparasitic c=30f
xwire_qln qln vss cparasitic c=30f
xwire_ioutp ioutp vss cparasitic c=30f
xwire_ioutn ioutn vss cparasitic c=30f
xwire_qoutp qoutp vss cparasitic c=30f
xwire_qoutn qoutn vss cparasitic c=30f
.ends
