* The model channel's blocks: the Verilog-A Nauta cell and TIA in place of the transistor ones,
* under the same subcircuit names and pins, so that the channel's own netlists (okefa,
* okefa_filter, okefa_section) give the model the transistor channel's topology. The bias and the
* regulator stay transistors, and the integrating capacitors stay the kit's cap_cmim. The model
* cards okefa_nauta_fit and okefa_tia_fit hold the parameters that the model bench measured.

.subckt okefa_nauta inp inn outp outn vreg vss
ncell inp inn outp outn vreg vss okefa_nauta_fit
.ends okefa_nauta

.subckt okefa_tia inp inn outp outn vcm range ib vdd vdd33 vss
ntia inp inn outp outn vcm range vss okefa_tia_fit
rbias ib vdd 30k $ the bias diode's drop, so that the bias mirror keeps its operating point
.ends okefa_tia
