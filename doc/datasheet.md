# Okefa datasheet

Okefa is the analog baseband of a 2.4 GHz IEEE 802.15.4 low-IF receiver on IHP SG13G2. It takes
the I and Q output currents of a passive quadrature mixer, converts them to voltage in two
fully differential transimpedance amplifiers (TIAs) with two gain ranges, and selects the wanted
channel at +2 MHz with a complex band-pass gm-C filter that rejects its image at -2 MHz. The
filter's transconductors are Nauta six-inverter cells, tuned through their supply vreg, which a
regulator on the 3.3 V rail sets from a 3-bit trim code.

## Features

- Image rejection of 36.3 dB at 2 MHz at typical and at least 35.7 dB at every corner
- Transimpedance of 80 dBOhm (high range) or 60 dBOhm (low range), selected by a static pin
- Third-order complex Butterworth band-pass centred at +2 MHz, about 2 MHz wide
- Input-referred noise of 6.0 pA/rtHz at 2 MHz in the high range at typical
- 4.55 mW from 1.2 V and 3.3 V at typical
- 400 mVpp differential at the output with at most 0.4 dB of gain loss in either range at every
  corner
- Trim of the centre frequency at test by eight codes of vreg from 0.94 V to 1.42 V
- Static pins (range, trim, enable) in trim mode; in servo mode a 9-bit code from a replica tuning
  loop, searched in 15.25 us from the radio's 32 MHz clock and held while the radio receives

## Block diagram

```
  iinp,iinn ──► okefa_tia (I) ──┐                          ┌──► ioutp,ioutn ──► ADC
                                ├──► okefa_filter ─────────┤
  qinp,qinn ──► okefa_tia (Q) ──┘    3 okefa_section       └──► qoutp,qoutn ──► ADC
                  ▲      ▲           + 12 okefa_nauta
        range ────┘      │ vcm ◄──── replica inverter
                         │                 ▲ vreg
  ibias, en ──► okefa_bias ──────► okefa_regulator ◄── vref, trim2..0, vdd33
```

| Block | Contents |
|---|---|
| okefa_tia | two-stage fully differential amplifier with class-AB outputs driven through a floating pair (49 uA idle, 250 uA peak each way), Rf of 5.58 kOhm per side, Rf/9 added in the low range through a thick-oxide switch |
| okefa_filter | three complex sections (node 1, inductor node, node 3) and the input cells, 32 Nauta cells of G = 60 uS, and the common-mode replica that sets vcm |
| okefa_section | four ladder cells, four cross-coupling cells and the node capacitors of one complex node, drawn |
| okefa_regulator | error amplifier, pass device and divider with three trim legs, and an offset loop that lets the codes reach below vref |
| okefa_bias | input diode for the 10 uA bias current and the mirrors to both TIAs and the regulator, switched by en |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| iinp, iinn, qinp, qinn | input | about vcm | mixer currents, I and Q, pushed into the p pin and drawn from the n pin |
| ioutp, ioutn, qoutp, qoutn | output | about vcm | filter outputs to the ADC, 1 pF per side |
| vdd | supply | 1.08 to 1.32 V | TIAs and bias |
| vdd33 | supply | 3.0 to 3.6 V | regulator |
| vss | ground | 0 V | |
| vref | input | 1.1 V | regulator reference, gates only |
| ibias | input | below vdd - 0.3 V | bias current of 10 uA into the pin |
| en | input | 0 or vdd | high enables the channel |
| range | input | 0 or vdd | high selects 80 dBOhm, low 60 dBOhm |
| trim2, trim1, trim0 | input | 0 or vdd | trim code 0 to 7 |
| vreg | output | 0.94 to 1.42 V | filter supply, for observation only |

The complex output is z = I + jQ, with I = v(ioutp) - v(ioutn) and Q = v(qoutp) - v(qoutn). A tone
at positive frequency has I leading Q by 90 degrees. The mixer seen by each input pair is 2 kOhm
from each pin to a floating common node and 1 pF from each pin to ground.

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdd | 1.08 | 1.2 | 1.32 | V |
| vdd33 | 3.0 | 3.3 | 3.6 | V |
| junction temperature | -40 | 27 | 85 | C |
| vref | | 1.1 | | V |
| ibias, into the pin | | 10 | | uA |
| vreg, every code and during start-up | | | 1.5 | V |

The filter cells are thin-oxide (lv) devices on vreg, so vreg must stay below their 1.5 V
drain-source rating. Code 7 gives 1.42 V at every corner, and the peak of vreg at enable is
1.42 V at code 7. The corners of the tables below are tt (tt, 1.2 V, 3.3 V, 27 C, typical
passives), ss_cold (ss, 1.08 V, 3.0 V, -40 C, wcs passives) and ff_hot (ff, 1.32 V, 3.6 V, 85 C,
bcs passives).

## Start-up

With en low every bias current stops, the pass device of the regulator is held off and vreg
falls to 0 V through the divider. When en rises, vreg reaches its code's voltage and the filter
output common mode settles to within 1% of its final value in 0.82 to 1.22 us. The output common
mode then sits 0.3 to 2.4 mV from vcm, and each TIA output common mode 2.2 to 6.6 mV from it.

Just after en rises, the regulator's Miller capacitor couples the falling pass gate into vreg
before the pass device conducts. A copy of the regulator's tail device feeds vreg the tail current
while vreg sits near 0 V, so the lowest vreg after enable is -6.7 mV at tt, -9.4 mV at ss_cold
and -3.4 mV at ff_hot at the trimmed code (-6.8, -9.4 and -4.9 mV at code 7), and no n-well of
the filter is forward biased.

![Start-up of vreg and of the output common mode, run S](startup.png)

## Electrical characteristics

The source column says where each figure comes from:

| Source | Meaning |
|---|---|
| extracted | transistor channel with the drawn section extracted (capacitance only) for all three sections, and the other blocks as schematics with estimated wire loads |
| schematic | a block bench on the schematic |
| model | the Verilog-A channel, fitted at the corner by the cell and TIA benches |

Min and Max are the extremes over the three corners and Typ is tt. Where a row has several
figures at a corner (both TIAs, both ranges, eight codes), the worst of them stands for the
corner. Mismatch rows give the worst of 16 fixed-seed samples at tt.

| Run | Command | Commit |
|---|---|---|
| S | `signoff run signoff/okefa.toml`, report in build/signoff/okefa/spec | 7f72871 |
| R | `make records`, doc/records.md | 7f72871 at tt, 70dc09e at ss_cold and ff_hot, which changes only documents |

Every extracted and schematic figure, the model's agreement with the transistors, the model alone
and the output compression come from run S, and the other model figures from run R. Run S ended
SIGNOFF PASS, with the low-range noise, a stretch row, printed as missed.

The model agrees with the transistors on image rejection within 0.06 dB at every corner. At two
levels of the two-tone record at tt the model's third-order product lies 0.7 dB above the
transistors' at 8 uA peak per tone and 0.3 dB below it at 16 uA, with both tones within 0.3 dB,
so the model's intercept is within about 0.4 dB of the transistors'. The model's cells carry the
even-order supply current that ripples vreg, and its TIA the third-order terms that it shows at
7 and 12 MHz. The model's compression comes from the filter cells in both ranges, and the
transistor channel loses at most 0.36 dB at 400 mVpp in either range at every corner.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| image rejection at 2 MHz | equal tones at +2 and -2 MHz, trimmed | 35.72 | 36.25 | 36.25 | dB | extracted |
| image rejection, 16 mismatch samples | tt, worst sample | 34.86 | | | dB | extracted |
| wanted over converted image | image tone alone | 57.34 | 58.14 | 59.39 | dB | extracted |
| centre frequency after trim | mean of the -3 dB edges | 1.947 | 1.949 | 2.085 | MHz | extracted |
| centre frequency after trim, -40 C and 85 C | each corner | 1.947 | | 2.085 | MHz | extracted |
| transimpedance at +2 MHz, high range | | 78.84 | 79.93 | 80.86 | dBOhm | extracted |
| transimpedance at +2 MHz, low range | | 58.54 | 59.68 | 60.59 | dBOhm | extracted |
| range step | | 20.26 | 20.26 | 20.30 | dB | extracted |
| input noise at 2 MHz, high range | source noise excluded | 4.59 | 6.05 | 7.61 | pA/rtHz | extracted |
| input noise at 2 MHz, low range | stretch row of 40, missed | 40.5 | 54.6 | 70.8 | pA/rtHz | extracted |
| total power | idle, trimmed | | 4.55 | | mW | extracted |
| total power, 16 mismatch samples | tt, worst sample | | | 4.68 | mW | extracted |
| start-up, output common mode within 1% | from en rising | 0.82 | 1.03 | 1.22 | us | extracted |
| lowest vreg after enable | trimmed code and code 7 | -9.4 | -6.8 | -4.9 | mV | extracted |
| TIA phase margin, high range | | 74.9 | 78.3 | 80.0 | deg | extracted |
| TIA phase margin, low range | | 64.8 | 68.3 | 68.9 | deg | extracted |
| TIA common-mode phase margin | both ranges | 70.6 | 71.9 | 71.9 | deg | extracted |
| gain loss at 400 mVpp out, high range | 2 MHz complex tone against a tenth of it | 0.09 | 0.13 | 0.36 | dB | extracted |
| gain loss at 400 mVpp out, low range | the same; negative where the gain rises | -0.19 | -0.12 | 0.09 | dB | extracted |
| TIA output current, low range | 250 uA peak input, source and sink | 250 | 250 | 250 | uA peak | schematic |
| TIA output stage quiescent current | each output | 32 | 49 | 63 | uA | schematic |
| TIA third harmonic, low range | 250 uA peak input at 2 MHz | -43.8 | -42.5 | -41.6 | dBc | schematic |
| regulator phase margin | worst of eight codes | 77.4 | 79.1 | 79.6 | deg | extracted |
| Nauta cell G at the trimmed supply | | | 60 | | uS | schematic |
| Nauta cell DC gain | at the supply of the unit G | 35.0 | 37.1 | 39.5 | dB | schematic |
| trim step | smallest and largest of seven | 68.9 | 69.0 | 69.2 | mV | schematic |
| model less transistors, image rejection | magnitude | 0.033 | 0.033 | 0.055 | dB | model, extracted |
| image rejection of the model alone | schematic cells | 35.42 | 36.12 | 36.12 | dB | model |
| rejection at +7 MHz (adjacent) | relative to +2 MHz | 41.17 | 43.51 | 43.51 | dB | model |
| rejection at -3 MHz (adjacent) | relative to +2 MHz | 41.36 | 42.30 | 42.30 | dB | model |
| rejection at +12 MHz (alternate) | relative to +2 MHz | 59.30 | 61.28 | 61.28 | dB | model |
| rejection at -8 MHz (alternate) | relative to +2 MHz | 59.38 | 60.66 | 60.66 | dB | model |
| input third-order intercept | tones at +7 and +12 MHz, per tone | 376 | 376 | 411 | uA peak | model |
| wanted gain loss, blocker 30 dB stronger | wanted 1 uA peak, blocker at +7, -3, +12 or -8 MHz | -0.08 | 0.13 | 0.19 | dB | model |
| output 1 dB compression, high range | stretch row of 400 | 500 | 632 | 815 | mVpp | model |
| output 1 dB compression, low range | stretch row of 400 | 597 | 730 | 884 | mVpp | model |

The transistor curves come from the raw files of run S (`make datasheet`):

![Complex response at the three corners in both ranges](response.png)

![Acceptance spectrum at tt](spectrum.png)

![Input-referred noise density](noise.png)

The model's selectivity and its two-tone product at the three corners, from run R:

![Complex response of the model](selectivity.png)

![Two-tone product referred to the input](two_tone.png)

## Area

| Block | Count | Area each (um2) | Area (um2) | Source |
|---|---|---|---|---|
| okefa_section | 3 | 41,795 | 125,385 | drawn |
| okefa_filter outside its sections | 1 | 41,795 | 41,795 | estimate |
| okefa_tia | 2 | 9,836 | 19,673 | estimate |
| okefa_regulator | 1 | 14,977 | 14,977 | estimate |
| okefa_bias | 1 | 429 | 429 | estimate |
| replica | 1 | 128 | 128 | estimate |
| channel | | | 202,387 | estimate |

The section's area is its bounding box in layout/okefa_section.tcl. Each estimate is the block's
device area (MOS W (L + 1 um), rppd and cap_cmim W L) times 3.28, the ratio of the drawn section
to its own device area counted the same way (`python3 -m okefa.area` on 7f72871). The filter outside its
sections holds one section's worth of cells and capacitors.

![Layout of okefa_section](okefa_section.png)

## Use

### Trim at test

The trim code sets vreg, and vreg sets the G of every Nauta cell and so the centre frequency.
The eight codes give vreg in steps of 69 mV.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| vreg at tt (V) | 0.940 | 1.009 | 1.078 | 1.147 | 1.216 | 1.285 | 1.354 | 1.423 |

At test each code is applied in turn with quadrature currents at the inputs (Q lagging I by
90 degrees), and the complex response abs(Z(+f)) is taken from 1 kHz to 8 MHz. The centre is the
mean of the two outermost frequencies where it is 3 dB below its peak, and the code whose centre
lies nearest 2 MHz is kept. The search chooses code 3 at tt, 4 at ss_cold and 2 at ff_hot, and
the centre then lies from 1.947 to 2.085 MHz over the corners and from -40 to 85 C, so a code
chosen once at test holds over temperature.

### Servo mode

In servo mode no trim is needed at test. After en rises the SoC starts clk and raises tune for at
least 20 us while the radio is idle: a 2 MHz signal at the input during the search reaches the
replica through the shared vreg at the detector's own frequency (with 5 uA tones on, one search at
tt and 85 C ended 6.5% high). The tune logic blanks 2 us with the replica on, then searches
the 9-bit code in nine windows of two reference periods with blanks of 0.375 us between them
(15.25 us from tune rising) and holds the code when tune falls. The code's upper three bits select the trim
legs and its lower six a fine current DAC at the regulator's tap, so vreg runs from 0.90 to 1.46 V in steps of about 1.18 mV, and
neighbouring coarse codes overlap by at least 4.9 mV at every corner. A held code does not follow
temperature: at a held code the centre falls by 0.25 to 0.28% per kelvin as the die warms (run V; servo_tracking is
unchanged since).
The SoC therefore raises tune again between packets whenever the die may have warmed by more than
1 K since the last search or tracking step, which keeps that drift within 0.25% of f0. Each later
tune-high tracks the code by one step a window. In hold the logic is static with clk running, the
replica and detector are off, and the tune block draws 21 to 29 uW with its DAC on.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| centre frequency at the code found | servo search, then hold | 1.997 | 2.002 | 2.017 | MHz | extracted, run P |
| centre frequency at -40 C and 85 C | each corner | 1.997 | | 2.017 | MHz | extracted, run P |
| image rejection at 2 MHz in hold | equal tones at +2 and -2 MHz after the search | 35.70 | 35.97 | 36.20 | dB | extracted, run P |
| replica f0 at the code found | replica, tune block, regulator and logic, corners and 16 samples | 1.990 | 1.998 | 2.018 | MHz | schematic, run P |
| search time | from tune rising to the ninth decision | 15.28 | 15.28 | 15.28 | us | schematic, run P |
| vreg peak during the search | | 1.215 | 1.216 | 1.319 | V | schematic, run P |
| total power in servo mode | replica, detector and DAC on, 16 samples at tt | 5.48 | | 5.56 | mW | extracted, run P |
| channel centre over replica f0 | eight coarse codes, corners and 16 samples | -0.46 | | 0.42 | % | extracted, run P |

| Run | Command | Commit |
|---|---|---|
| P | `.ci/run` in a fresh clone with an empty HOME, SIGNOFF PASS; the servo figures above | 9d20b3c |
| Z | `.ci/run` in a fresh clone with an empty HOME, SIGNOFF PASS, the same figures as run Y | df219d4 |
| Y | `.ci/run` in a fresh clone with an empty HOME; every row met, two planted faults' runs gave no value (SIGNOFF FAIL), mended in the next commit | dd73d4a |
| X | `.ci/run` in a fresh clone with an empty HOME, SIGNOFF PASS | 0441904 |
| V | `.ci/run` in a fresh clone, stopped in its last benches (trim-mode benches read) | 2fc83ab |

The trim-mode benches of run V printed the same figures as run S (image rejection 36.25 dB and
power 4.55 mW at tt, noise 6.05, 4.59 and 7.61 pA/rtHz at the three corners, among those read),
with the servo blocks present and off. Run Y, after the acceptance transient was shortened to
8 us with steps of at most 8 ns, printed 36.26, 35.72 and 36.05 dB of image rejection at the three
corners and 35.51 dB at its worst mismatch sample (sample 15), against 34.86 dB (sample 2) in run
S, whose mismatch samples drew a channel without the servo blocks. Run P printed the same
trim-mode figures as run Y within 0.2%, but for the model's agreement and the lowest vreg after
enable (within 0.005 dB and 0.2 mV), and the README lists run P's.

### Range

range high selects the high range (80 dBOhm), for weak signals, and range low adds Rf/9 in
parallel for 60 dBOhm. The pin is static, and a change needs no trim.

### Enable

en high enables the channel. With en low the bias input is pulled to ground and every bias
current stops, the regulator's pass device is held off, and vreg falls to 0 V through its
divider, so the filter draws no current either.
