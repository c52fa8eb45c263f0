# Okefa

Okefa is the analog baseband of a 2.4 GHz IEEE 802.15.4 low-IF receiver on IHP SG13G2. The I and
Q currents of a passive quadrature mixer enter two fully differential transimpedance amplifiers
(TIAs) with two gain ranges. Their outputs drive a complex band-pass gm-C filter centred at +2 MHz,
which passes the wanted channel and rejects its image at -2 MHz. Every transconductor of the filter
is a Nauta six-inverter cell whose gm is set by its supply, and that supply (vreg) comes from a
regulator on the 3.3 V rail with a 3-bit trim on pins. Tuning plain inverters through their supply
is what sets this design apart.

```
  iinp,iinn ──► okefa_tia (I) ──┐                          ┌──► ioutp,ioutn ──► ADC, 1 pF per side
                                ├──► okefa_filter ─────────┤
  qinp,qinn ──► okefa_tia (Q) ──┘    3 complex sections    └──► qoutp,qoutn ──► ADC, 1 pF per side
                  ▲      ▲            32 Nauta cells
        range ────┘      │ vcm ◄──── replica inverter
                         │                 ▲ vreg
  ibias, en ──► okefa_bias ──────► okefa_regulator ◄── vref, trim2..0, vdd33
```

Every block is a hand-written SPICE subcircuit on the kit's devices (sg13_lv, sg13_hv, rppd,
cap_cmim). The whole channel is simulated at transistor level in ngspice.

## Results

Figures are from the transistor schematic with estimated wire loads. Nothing is drawn or extracted
yet, and the Verilog-A model does not exist yet. Every figure below was made by the sign-off run
that `.ci/run` makes on a clean clone (`signoff run signoff/okefa.toml`, report in
build/signoff/okefa/spec/table.md), and the mismatch figures by its 16 fixed-seed samples at tt.
That run ends SIGNOFF OPEN, because the rows on signoff/pending are not met or not built. Only
SIGNOFF PASS is a sign-off.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| image rejection at 2 MHz | at least 30 dB | 35.8 dB | 36.2 dB | 35.6 dB | irr |
| image rejection, worst of 16 mismatch samples | at least 26 dB | 34.6 dB (sample 4) | | | irr |
| wanted over converted image, worst of 16 mismatch samples | at least 26 dB | 40.8 dB (sample 5) | | | irr |
| centre frequency after trim | 1.8 to 2.2 MHz | 2.038 MHz | 2.017 MHz | 2.034 MHz | ac |
| trim code chosen | | 4 | 4 | 3 | ac |
| transimpedance, high range | 78.5 to 81.5 dBOhm at tt | 80.28 dBOhm | 88.37 dBOhm | 78.06 dBOhm | ac |
| range step | 19 to 21 dB | 20.23 dB | 19.94 dB | 20.40 dB | ac |
| input noise, high range | at most 8 pA/rtHz | 6.32 | 3.06 | **8.81, missed** | noise |
| input noise, low range (stretch) | at most 40 pA/rtHz | 53.7 | 17.7 | 80.6 | noise |
| TIA phase margin, high range | at least 50 deg | 82.3 deg | 86.8 deg | 79.0 deg | tia_loop |
| TIA phase margin, low range | at least 50 deg | 82.3 deg | 85.7 deg | 77.6 deg | tia_loop |
| TIA common-mode phase margin | at least 50 deg | 60.8 deg | 62.9 deg | 62.9 deg | tia_loop |
| regulator phase margin, worst code | at least 50 deg | 81.6 deg | 81.1 deg | 81.7 deg | regulator_loop |
| output common mode settled after enable | at most 5 us | 1.10 us | 1.26 us | 0.90 us | startup |
| total power | at most 6 mW at tt | 5.88 mW | | | power |
| model against transistors | at most 2 dB | not built | | | model |
| output 1 dB compression (stretch) | at least 400 mVpp | not built | | | model_linearity |

The transimpedance row holds at tt only. It moves with the rppd corner (10% each way) and with
the series switches of the feedback network, and at ff_hot the lower gain refers the filter noise to
a larger input current. That is why the high-range noise misses at ff_hot, and the row stands on
the pending list with its figure. The low-range noise is a stretch row that gates nothing.

The project holds some figures of its own, so that faults found in the design review stay covered.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| vreg peak at enable, trimmed code | at most 1.5 V | 1.314 V | 1.316 V | 1.269 V | startup |
| vreg peak at enable, code 7 | at most 1.5 V | 1.447 V | 1.448 V | 1.446 V | startup |
| filter output common mode against vcm | at most 50 mV | 0.7 mV | 2.4 mV | 0.9 mV | startup |
| TIA output common mode against vcm, both ranges | at most 50 mV | 8.4 mV | 6.3 mV | 13.5 mV | startup |
| Nauta cell DC gain at the unit-G supply | at least 34 dB | 40.3 dB | 44.1 dB | 37.2 dB | nauta_cell |
| Nauta cell output conductance, worst of 16 samples | above 0 | 0.28 uS (sample 1) | | | nauta_cell |
| common mode left 1 us after an I and Q kick | at most 1 mV | below 1e-6 mV | below 1e-6 mV | below 1e-6 mV | filter_cm |
| trim step, smallest and largest | 35 to 55 mV | 44.5, 44.6 mV | 44.5, 44.6 mV | 44.5, 44.5 mV | regulator_codes |
| vdd less the ibias pin voltage | at least 0.3 V | 0.80 V | 0.62 V | 0.98 V | reg_bias |
| TIA input pair Vds above saturation | above 0 | 339 mV | 169 mV | 477 mV | tia_alone |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| iinp, iinn, qinp, qinn | input | about vcm | mixer currents, I and Q |
| ioutp, ioutn, qoutp, qoutn | output | about vcm | filter outputs to the ADC |
| vdd | supply | 1.08 to 1.32 V | core supply of the TIAs and the bias |
| vdd33 | supply | 3.0 to 3.6 V | regulator supply |
| vss | ground | 0 V | |
| vref | input | 1.1 V | regulator reference, draws no DC current |
| ibias | input | below vdd - 0.3 V | bias current of 10 uA into the pin |
| en | input | 0 or vdd | high enables the channel |
| range | input | 0 or vdd | high selects the high range (80 dBOhm), low the low range (60 dBOhm) |
| trim2, trim1, trim0 | input | 0 or vdd | trim code 0 to 7, a higher code gives a higher vreg and centre frequency |
| vreg | output | 1.14 to 1.45 V | filter supply, for observation only |

The complex output is z = I + jQ with I = v(ioutp) - v(ioutn) and Q = v(qoutp) - v(qoutn). A tone at
positive frequency has I leading Q by 90 degrees.

## Use

Two commands do all the set-up and the work. Both install the Python packages that the project
imports (numpy and pytest) first.

| Command | What it does |
|---|---|
| `make irr` | trim search and the acceptance transient at typical, printing the trim code and the rejection |
| `make check` | the tests of the measurement code, then `signoff run` on every configuration in signoff/ |

`make check` is the test command that CI runs (`.ci/run`). It prints signoff/pending, the list of
what is not met or not built yet, before the sign-off. `signoff run` ends with SIGNOFF OPEN while
that list has rows, and only SIGNOFF PASS is signed off.

## Tools

| Tool | Use |
|---|---|
| signoff | sign-off of every row over corners, mismatch and planted faults; required |
| ngspice 45 | every simulation |
| IHP SG13G2 PDK under $PDK_ROOT | device models |
| Python 3 with numpy and pytest | measurement code and its tests |
| GNU make, patch | the two commands, and planted faults |

## Files

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit per block, and the channel okefa |
| benches/ | ngspice testbenches, and in lib/ the channel harness, the trim search and the loop-gain margin |
| okefa/ | measurement code: raw-file reader, complex FFT, AC and noise arithmetic |
| tests/ | tests of the measurement code and the trim search, their cases, and the planted faults |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| doc/ | design review table and the record of design failures |
