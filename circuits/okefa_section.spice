.subckt okefa_section iap ian ibp ibn qap qan qbp qbn ip in qp qn vreg vss

* ladder cells onto the I node
xia iap ian ip in vreg vss okefa_nauta
xib ibp ibn ip in vreg vss okefa_nauta

* ladder cells onto the Q node
xqa qap qan qp qn vreg vss okefa_nauta
xqb qbp qbn qp qn vreg vss okefa_nauta

* Q to I, outputs crossed so that -w_IF C v_Q lands on I
xqi1 qp qn in ip vreg vss okefa_nauta
xqi2 qp qn in ip vreg vss okefa_nauta

* I to Q
xiq1 ip in qp qn vreg vss okefa_nauta
xiq2 ip in qp qn vreg vss okefa_nauta

* node capacitors, halves with opposite plates
xcip ip in cap_cmim w=54.5u l=54.5u $ 4.46 pF, with cell and wire loads 9.55 pF across the pair
xcin in ip cap_cmim w=54.5u l=54.5u
xcqp qp qn cap_cmim w=54.5u l=54.5u
xcqn qn qp cap_cmim w=54.5u l=54.5u

* estimated wire loads
xcwip ip vss cparasitic c=30f $ guess for the routing to six cells
xcwin in vss cparasitic c=30f
xcwqp qp vss cparasitic c=30f
xcwqn qn vss cparasitic c=30f
.ends
