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
* A half is four 26.8 um units, 4.33 pF, sized so that the extracted section and the wiring
* between sections put the centre at 2 MHz near code 3 at tt.
xcip1 ip in cap_cmim w=26.8u l=26.8u
xcip2 ip in cap_cmim w=26.8u l=26.8u
xcip3 ip in cap_cmim w=26.8u l=26.8u
xcip4 ip in cap_cmim w=26.8u l=26.8u
xcin1 in ip cap_cmim w=26.8u l=26.8u
xcin2 in ip cap_cmim w=26.8u l=26.8u
xcin3 in ip cap_cmim w=26.8u l=26.8u
xcin4 in ip cap_cmim w=26.8u l=26.8u
xcqp1 qp qn cap_cmim w=26.8u l=26.8u
xcqp2 qp qn cap_cmim w=26.8u l=26.8u
xcqp3 qp qn cap_cmim w=26.8u l=26.8u
xcqp4 qp qn cap_cmim w=26.8u l=26.8u
xcqn1 qn qp cap_cmim w=26.8u l=26.8u
xcqn2 qn qp cap_cmim w=26.8u l=26.8u
xcqn3 qn qp cap_cmim w=26.8u l=26.8u
xcqn4 qn qp cap_cmim w=26.8u l=26.8u

.ends
