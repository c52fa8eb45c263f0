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

* node capacitors, halves with opposite plates, each of four units as drawn
* A half is 4.46 pF, and with cell and wire loads 9.55 pF lie across the pair. Four 27.22 um
* units give 4.463 pF against 4.464 pF for one 54.5 um plate, because the extra edge
* (0.04 fF/um) makes up for the smaller area.
xcip1 ip in cap_cmim w=27.22u l=27.22u
xcip2 ip in cap_cmim w=27.22u l=27.22u
xcip3 ip in cap_cmim w=27.22u l=27.22u
xcip4 ip in cap_cmim w=27.22u l=27.22u
xcin1 in ip cap_cmim w=27.22u l=27.22u
xcin2 in ip cap_cmim w=27.22u l=27.22u
xcin3 in ip cap_cmim w=27.22u l=27.22u
xcin4 in ip cap_cmim w=27.22u l=27.22u
xcqp1 qp qn cap_cmim w=27.22u l=27.22u
xcqp2 qp qn cap_cmim w=27.22u l=27.22u
xcqp3 qp qn cap_cmim w=27.22u l=27.22u
xcqp4 qp qn cap_cmim w=27.22u l=27.22u
xcqn1 qn qp cap_cmim w=27.22u l=27.22u
xcqn2 qn qp cap_cmim w=27.22u l=27.22u
xcqn3 qn qp cap_cmim w=27.22u l=27.22u
xcqn4 qn qp cap_cmim w=27.22u l=27.22u

.ends
