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
- Input-referred noise of 5.4 pA/rtHz at 2 MHz in the high range at typical (6.9 at ff_hot)
- 4.57 mW from 1.2 V and 3.3 V at typical
- 400 mVpp differential at the output with at most 0.5 dB of gain loss in either range at every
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
| okefa_tia | two-stage fully differential amplifier with class-AB outputs driven through a floating pair (49 uA idle, 250 uA peak each way), Rf of about 11.1 kOhm per side, Rf/9 added in the low range through a thick-oxide switch |
| okefa_filter | three complex sections (node 1, inductor node, node 3) and one input cell a branch, 30 Nauta cells of G = 60 uS, and the common-mode replica that sets vcm |
| okefa_section | four ladder cells, four cross-coupling cells and the node capacitors of one complex node, drawn |
| okefa_regulator | error amplifier, pass device and divider with three trim legs, and an offset loop that lets the codes reach below vref |
| okefa_bias | input diode for the 10 uA bias current and the mirrors to both TIAs and the regulator, switched by en |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| iinp, iinn, qinp, qinn | input | about vcm | mixer currents, I and Q, pushed into the p pin and drawn from the n pin |
| ioutp, ioutn, qoutp, qoutn | output | about vcm | filter outputs to the ADC, 1 pF per side |
| vdd | supply | 1.08 to 1.32 V | TIAs and bias, rising from 0 V over at least 10 us |
| vdd33 | supply | 3.0 to 3.6 V | regulator, rising from 0 V over at least 10 us |
| vss | ground | 0 V | |
| vref | input | 1.1 V | regulator reference, gates only |
| ibias | input | below vdd - 0.3 V | bias current of 10 uA into the pin |
| en | input | 0 or vdd | high enables the channel, held low at power-up until vdd and vdd33 have both settled |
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
| vdd and vdd33 rise time, each from 0 V | 10 | | | us |
| vreg, every code and during start-up | | | 1.5 | V |

The filter cells are thin-oxide (lv) devices on vreg, so vreg must stay below their 1.5 V
drain-source rating. Code 7 gives 1.42 V at every corner, and the peak of vreg at enable is
1.42 V at code 7. During power-up vreg stays below 1.5 V only when en is held low until both
supplies have settled and each supply rises over at least 10 us (see Start-up). The corners of
the tables below are tt (tt, 1.2 V, 3.3 V, 27 C, typical passives), ss_cold (ss, 1.08 V, 3.0 V,
-40 C, wcs passives) and ff_hot (ff, 1.32 V, 3.6 V, 85 C, bcs passives).

## Start-up

At power-up en must be held low until vdd and vdd33 have both settled, and each supply must rise
from 0 V over at least 10 us, in either order or together. Once vdd33 has settled, en low stops
every bias current, holds the pass device of the regulator off, and lets vreg fall to 0 V through
the divider. With 10 us rises and en low, vreg reaches 0.88 to 1.11 V while vdd33 rises, and
after en rises it peaks at 1.422 to 1.428 V at code 7 and never falls below 0 V (power_up bench,
run T).

A faster rise, or vdd33 rising while en is high, can lift vreg above 1.5 V. While the bias is
off, only the 1 MOhm pull-up holds the pass device's gate up, and with the Miller capacitor the
gate lags a fast vdd33, so the pass device conducts and charges vreg. With en high, vdd33 rising
takes the regulator out of dropout with its loop far from balance, and vreg overshoots.

When en rises, vreg reaches its code's voltage and the filter output common mode settles to
within 1% of its final value in 0.81 to 1.21 us. The output common mode then sits within 2.4 mV
of vcm, and each TIA output common mode within 15.6 mV of it (run Q).

Just after en rises, the regulator's Miller capacitor couples the falling pass gate into vreg
before the pass device conducts. A copy of the regulator's tail device feeds vreg the tail current
while vreg sits near 0 V, so the lowest vreg after enable is -2.9 mV at tt, -4.1 mV at ss_cold
and 0.2 mV at ff_hot at the trimmed code (-2.8, -3.9 and -1.2 mV at code 7, run Q), and no n-well
of the filter is forward biased.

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
| T | `.ci/run` in a fresh clone with an empty HOME, SIGNOFF PASS, report in build/signoff/okefa/spec | 418d19d |
| Q | `.ci/run` in a fresh clone with an empty HOME, SIGNOFF PASS, report in build/signoff/okefa/spec | bf267d8 |
| S | `signoff run signoff/okefa.toml`, report in build/signoff/okefa/spec | 7f72871 |
| R | `make records`, doc/records.md | 7f72871 at tt, 70dc09e at ss_cold and ff_hot, which changes only documents |

Every extracted and schematic figure, the model's agreement with the transistors, the model alone
and the output compression come from run Q, but for the power-up rows, which come from run T, and
the other model figures from run R, which was made before the TIA and the filter's input cells
changed (bf267d8) and has not been run again. Runs Q and T ended SIGNOFF PASS, with the low-range
noise, a stretch row, printed as missed at tt and ff_hot.

The model agrees with the transistors on image rejection within 0.06 dB at every corner. The
datasheet gives no third-order intercept or blocking figure, because the records that made them
were run before the TIA's Rf was doubled and the filter's input cells halved (bf267d8), which
doubled the swing at the input cells for the same input current, and have not been run since.
The model's cells carry the even-order supply current that ripples vreg, and its TIA the
third-order terms that it shows at 7 and 12 MHz. The model's compression comes from the filter cells in both ranges, and the
transistor channel loses at most 0.46 dB at 400 mVpp in either range at every corner (run Q).

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| image rejection at 2 MHz | equal tones at +2 and -2 MHz, trimmed | 35.73 | 36.27 | 36.27 | dB | extracted |
| image rejection, 16 mismatch samples | tt, worst sample | 34.90 | | | dB | extracted |
| wanted over converted image | image tone alone | 57.30 | 58.11 | 59.37 | dB | extracted |
| centre frequency after trim | mean of the -3 dB edges | 1.950 | 1.950 | 2.085 | MHz | extracted |
| centre frequency after trim, -40 C and 85 C | code chosen at that temperature, each corner | 1.946 | | 2.085 | MHz | extracted |
| transimpedance at +2 MHz, high range | | 78.86 | 79.89 | 80.76 | dBOhm | extracted |
| transimpedance at +2 MHz, low range | | 58.82 | 59.88 | 60.75 | dBOhm | extracted |
| range step | | 20.01 | 20.01 | 20.04 | dB | extracted |
| input noise at 2 MHz, high range | source noise excluded | 4.10 | 5.44 | 6.90 | pA/rtHz | extracted |
| input noise at 2 MHz, low range | stretch row of 40, met at ss_cold only | 38.1 | 51.2 | 65.9 | pA/rtHz | extracted |
| total power | idle, trimmed | | 4.57 | | mW | extracted |
| total power, 16 mismatch samples | tt, worst sample | | | 4.62 | mW | extracted |
| start-up, output common mode within 1% | from en rising | 0.81 | 1.02 | 1.21 | us | extracted |
| lowest vreg after enable | trimmed code and code 7 | -4.1 | -2.9 | -1.2 | mV | extracted |
| vreg peak from power-up | code 7, supplies from 0 V in 10 us in either order or together, en low until both have settled | 1.422 | 1.422 | 1.428 | V | extracted |
| lowest vreg from power-up | the same sequences | 0.0 | 0.0 | 0.0 | mV | extracted |
| TIA phase margin, high range | | 86.9 | 90.3 | 92.5 | deg | extracted |
| TIA phase margin, low range | | 71.3 | 73.7 | 73.7 | deg | extracted |
| TIA common-mode phase margin | both ranges | 73.1 | 75.9 | 75.9 | deg | extracted |
| gain loss at 400 mVpp out, high range | 2 MHz complex tone against a tenth of it | 0.10 | 0.18 | 0.46 | dB | extracted |
| gain loss at 400 mVpp out, low range | the same; negative where the gain rises | -0.05 | 0.04 | 0.32 | dB | extracted |
| TIA output current, low range | 250 uA peak input, source and sink | 253 | 253 | 253 | uA peak | schematic |
| TIA output stage quiescent current | each output | 32 | 49 | 63 | uA | schematic |
| TIA third harmonic, low range | 250 uA peak input at 2 MHz | -48.8 | -47.1 | -46.4 | dBc | schematic |
| regulator phase margin | worst of eight codes | 76.4 | 78.1 | 78.7 | deg | extracted |
| Nauta cell G at the trimmed supply | | | 60 | | uS | schematic |
| Nauta cell DC gain | at the supply of the unit G | 35.0 | 37.1 | 39.5 | dB | schematic |
| trim step | smallest and largest of seven | 68.9 | 69.0 | 69.2 | mV | schematic |
| model less transistors, image rejection | magnitude | 0.026 | 0.026 | 0.050 | dB | model, extracted |
| image rejection of the model alone | schematic cells | 35.42 | 36.12 | 36.12 | dB | model |
| rejection at +7 MHz (adjacent) | relative to +2 MHz | 41.17 | 43.51 | 43.51 | dB | model |
| rejection at -3 MHz (adjacent) | relative to +2 MHz | 41.36 | 42.30 | 42.30 | dB | model |
| rejection at +12 MHz (alternate) | relative to +2 MHz | 59.30 | 61.28 | 61.28 | dB | model |
| rejection at -8 MHz (alternate) | relative to +2 MHz | 59.38 | 60.66 | 60.66 | dB | model |
| output 1 dB compression, high range | stretch row of 400 | 463 | 543 | 613 | mVpp | model |
| output 1 dB compression, low range | stretch row of 400 | 482 | 550 | 617 | mVpp | model |

### Noise

The noise bench prints each block's share of the output noise power at 2 MHz: a one-point noise
analysis keeps each device's own output noise density, and the powers are added over the devices
of each block (run Q; the README's table has every block). The regulator through vreg and the
bias give less than 1e-6 %.

| Share of the output noise at 2 MHz | high, tt | high, ss_cold | high, ff_hot | low, tt | low, ss_cold | low, ff_hot |
|---|---|---|---|---|---|---|
| both TIAs | 12.7% | 15.0% | 10.4% | 1.0% | 1.1% | 0.8% |
| filter input cells | 5.1% | 5.0% | 5.1% | 5.8% | 5.9% | 5.7% |
| three sections and the inductor-node cells | 82.1% | 79.9% | 84.5% | 93.2% | 93.0% | 93.5% |
| input noise | 5.44 | 4.10 | 6.90 | 51.2 | 38.1 | 65.9 pA/rtHz |

In the low range the channel's output noise is nearly all the filter's, and the transimpedance is
a tenth of the high range's, so the stretch row of 40 pA/rtHz asks for less output noise, not a
quieter TIA: at most 27.9, 30.9 and 24.7 nV/rtHz at tt, ss_cold and ff_hot (40 pA/rtHz times the
low range's 59.9, 60.7 and 58.8 dBOhm over the square root of two), against 35.6, 29.3 and 40.6
nV/rtHz in run Q. The filter's noise power scales as one over its size when every cell's current
and every capacitor scale together at the same centre, so the filter would need 1.6 times its size
at tt and 2.8 times at ff_hot. Its cells draw most of the 1.13 mA that the channel takes from vdd33
at tt (power bench, run Q), so 2.8 times costs about 6 mW more, against a power row of 6 mW for the
whole channel (4.57 mW now), and the drawn sections' 125,385 um2 would grow to about 350,000 um2.
The range step is a row of the specification (19 to 21 dB), so the low range's transimpedance
can't rise to lower its input noise. The stretch row is met at ss_cold only; the three attempts that the project records for a
missed row have not been made yet.

The transistor curves come from the raw files of run S (`make datasheet`), before the TIA and the
filter's input cells changed (bf267d8); they have not been drawn again:

![Complex response at the three corners in both ranges](response.png)

![Acceptance spectrum at tt](spectrum.png)

![Input-referred noise density](noise.png)

The model's selectivity at the three corners, from run R:

![Complex response of the model](selectivity.png)

## Area

| Block | Count | Area each (um2) | Area (um2) | Source |
|---|---|---|---|---|
| okefa_section | 3 | 41,795 | 125,385 | drawn |
| okefa_filter outside its sections | 1 | 40,771 | 40,771 | estimate |
| okefa_tia | 2 | 16,905 | 33,811 | estimate |
| okefa_regulator | 1 | 14,977 | 14,977 | estimate |
| okefa_bias | 1 | 440 | 440 | estimate |
| replica | 1 | 128 | 128 | estimate |
| channel | | | 215,512 | estimate |

The section's area is its bounding box in layout/okefa_section.tcl. Each estimate is the block's
device area (MOS W (L + 1 um), rppd and cap_cmim W L) times 3.28, the ratio of the drawn section
to its own device area counted the same way (`python3 -m okefa.area` on bf267d8). The filter outside
its sections holds the inductor node's cells and capacitors and one input cell a branch. The TIA
grew from 9,836 um2 with its Miller capacitors of twice the area, its first stage of twice the
width and Rf twice as long (bf267d8).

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
the centre then lies from 1.950 to 2.085 MHz over the corners. The figures at -40 C and 85 C
(1.946 to 2.085 MHz) are with the code chosen again at that temperature. A code chosen at 27 C
does not hold over temperature, because at a held code the centre falls by 0.25 to 0.28% per
kelvin as the die warms (see Servo mode), about 15% between 27 and 85 C and 17% between 27 and
-40 C. A code chosen at 27 C therefore leaves 1.8 to 2.2 MHz at -40 C and at 85 C, and in trim
mode the code must be chosen again once the die's temperature has moved, or servo mode used.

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

en high enables the channel. Once vdd33 has settled, en low pulls the bias input to ground and
stops every bias current, holds the regulator's pass device off, and lets vreg fall to 0 V
through its divider, so the filter draws no current either. en must stay low at power-up until
both supplies have settled (see Start-up).
