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
                  ▲      ▲            30 Nauta cells
        range ────┘      │ vcm ◄──── replica inverter
                         │                 ▲ vreg
  ibias, en ──► okefa_bias ──────► okefa_regulator ◄── vref, trim2..0, vdd33
  clk, tune ──► okefa_tune_logic ──► code ──► coarse legs of okefa_regulator, fine DAC of okefa_tune
                      ▲          └─► phases ──► okefa_replica (on vreg) ──► detector of okefa_tune
                      └─────────────────── decision ◄──────────────────────────────┘
```

Every block is a hand-written SPICE subcircuit on the kit's devices (sg13_lv, sg13_hv, rppd,
cap_cmim). The complex-pole section (okefa_section: four ladder cells, four cross-coupling cells
and the node capacitors) is drawn in Magic by layout/okefa_section.tcl, and its extracted netlist
stands in for all three sections of the filter in every channel bench. The other blocks are
simulated as schematics with estimated wire loads. The whole channel is simulated at transistor
level in ngspice.

The trim covers process and temperature with the cells at a low overdrive, where G at a fixed
supply moves about 1.2 times from -40 to 85 C. The regulator reaches below its 1.1 V reference,
because a follower loop holds vref across an rppd resistor and feeds that current into the divider
tap, so the eight codes run from 0.94 V to 1.42 V in steps of 69 mV and follow no resistor corner.
The TIAs have no switch in the high-range feedback path, and the low range adds Rf/9 through a
thick-oxide switch whose gate a level shifter drives to vdd33. Each TIA output is a class-AB pair
driven through a floating PMOS and NMOS pair, so that it idles at 49 uA and sources or sinks
250 uA, enough for 400 mVpp at the filter output in the low range.

The channel has a second mode, the servo mode, in which no trim is needed at test. A replica
complex pole on the same vreg is driven in quadrature at 2 MHz from the radio's 32 MHz clock, a
detector integrates its phase error over windows of two reference periods, and the tune logic
(rtl/okefa_tune_logic.sv) runs a successive-approximation search of a 9-bit code on the
comparator's sign. The three upper bits drive the trim legs and the six lower ones a fine current
DAC into the regulator's divider tap, about 1.18 mV of vreg a step. The analog part of the channel
is okefa_core, with the code as static pins, and the logic beside it is its own block. With tune
low after enable the channel is exactly the trimmed channel, with the servo blocks present and off.

## Results

The product's datasheet is [doc/datasheet.md](doc/datasheet.md), and the long records on the
model are in [doc/records.md](doc/records.md). The records were made on 70dc09e and 7f72871,
before the TIA's Rf and first stage were doubled and the filter's input cells halved (bf267d8),
and have not been run again since. The change doubled the swing at the input cells for the same
input current, so the records' two-tone and blocking figures do not describe the present design,
and the datasheet gives none.

Every figure in the tables below was made by run T, the `.ci/run` of commit 418d19d in a fresh
clone with an empty HOME (report in build/signoff/okefa/spec/table.md). All 61 rows of the
specification and the project passed there, all ten planted faults were caught, and both
configurations ended SIGNOFF PASS. The mismatch figures come from its 16 fixed-seed samples at
tt. Each channel figure is from transistors, with the
extracted section and the other blocks as schematics, and each model figure from the Verilog-A
channel fitted at the corner by the cell and TIA benches. The report's netlist column reads
"schematic" for all of them, because the blocks other than the section are schematics. The two
stretch rows (low-range noise and output compression) gate nothing; the low-range noise is printed
as missed.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| image rejection at 2 MHz | at least 30 dB | 36.27 dB | 35.73 dB | 36.08 dB | irr |
| image rejection, worst of 16 mismatch samples | at least 26 dB | 34.90 dB (sample 6) | | | irr |
| centre frequency after trim | 1.8 to 2.2 MHz | 1.950 MHz | 2.085 MHz | 1.950 MHz | ac |
| trim code chosen | | 3 | 4 | 2 | ac |
| transimpedance, high range | 78.5 to 81.5 dBOhm at tt | 79.89 dBOhm | 80.76 dBOhm | 78.86 dBOhm | ac |
| range step | 19 to 21 dB | 20.01 dB | 20.02 dB | 20.04 dB | ac |
| input noise, high range | at most 8 pA/rtHz | 5.44 | 4.10 | 6.90 | noise |
| input noise, low range (stretch) | at most 40 pA/rtHz | 51.2 | 38.1 | 65.9 | noise |
| TIA phase margin, high range | at least 50 deg | 90.3 deg | 92.5 deg | 86.9 deg | tia_loop |
| TIA phase margin, low range | at least 50 deg | 73.7 deg | 71.3 deg | 72.7 deg | tia_loop |
| TIA common-mode phase margin, both ranges | at least 50 deg | 75.9 deg | 73.1 deg | 74.4 deg | tia_loop |
| regulator phase margin, worst code | at least 50 deg | 78.1 deg | 76.4 deg | 78.7 deg | regulator_loop |
| output common mode settled after enable | at most 5 us | 1.02 us | 1.21 us | 0.81 us | startup |
| total power | at most 6 mW at tt | 4.57 mW | | | power |
| model less transistors, image rejection | at most 2 dB | 0.026 dB | 0.035 dB | 0.050 dB | model |
| output 1 dB compression, high range (stretch) | at least 400 mVpp | 543 mVpp | 613 mVpp | 463 mVpp | model_linearity |
| output 1 dB compression, low range (stretch) | at least 400 mVpp | 550 mVpp | 617 mVpp | 482 mVpp | model_linearity |

The low-range noise is a stretch row that gates nothing. The filter's noise referred to a tenth of
the transimpedance keeps it above 40 pA/rtHz at tt and ff_hot (it is met at ss_cold, 38.1). The
output compression, the other stretch row, is met at every corner in both ranges, and the
compression rows below hold the same on the transistors.

Each block's share of the output noise power at 2 MHz, as the noise bench prints it (run T). The
bench runs a one-point noise analysis at 2 MHz in which ngspice keeps each device's own output
noise density, and okefa/channel.py adds their powers over the devices of each block; the shares
add up to the total within 1% or the bench fails. The regulator through vreg, the bias, the vcm
replica and the servo blocks (off) each give less than 1e-6 %.

| Block | high, tt | high, ss_cold | high, ff_hot | low, tt | low, ss_cold | low, ff_hot |
|---|---|---|---|---|---|---|
| TIA, I | 6.2% | 7.4% | 5.1% | 0.5% | 0.6% | 0.4% |
| TIA, Q | 6.5% | 7.6% | 5.3% | 0.5% | 0.6% | 0.4% |
| filter input cells | 5.1% | 5.0% | 5.1% | 5.8% | 5.9% | 5.7% |
| section at node 1 | 20.3% | 20.0% | 20.3% | 23.0% | 23.2% | 22.4% |
| section at the inductor node | 22.9% | 21.6% | 23.7% | 26.0% | 25.1% | 26.3% |
| inductor-node cells | 11.4% | 10.8% | 11.8% | 13.0% | 12.5% | 13.1% |
| section at node 3 | 27.5% | 27.7% | 28.6% | 31.2% | 32.2% | 31.7% |
| total, input-referred | 5.44 pA/rtHz | 4.10 | 6.90 | 51.2 | 38.1 | 65.9 |

The filter's sections and inductor-node cells give 82 to 85% in the high range and about 93% in
the low range; they draw their current from vdd33 through the regulator, so a quieter filter costs
about 2.75 times the power of the same current in the TIAs, which run from vdd.

The project holds figures of its own, so that the faults found in the design review stay covered.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| transimpedance, high range, every corner | 78 to 82 dBOhm | 79.89 dBOhm | 80.76 dBOhm | 78.86 dBOhm | ac |
| centre frequency after trim at -40 C, code chosen at that temperature | 1.8 to 2.2 MHz | 2.053 MHz | 2.085 MHz | 2.017 MHz | ac |
| centre frequency after trim at 85 C, code chosen at that temperature | 1.8 to 2.2 MHz | 2.038 MHz | 1.946 MHz | 1.950 MHz | ac |
| AC image rejection at -40 C and 85 C, worst, code chosen at that temperature | at least 30 dB | 35.63 dB | 35.53 dB | 35.87 dB | ac |
| wanted over converted image | at least 30 dB | 58.1 dB | 59.4 dB | 57.3 dB | irr |
| wanted over converted image, worst of 16 mismatch samples | at least 26 dB | 44.4 dB (sample 15) | | | irr |
| total power, worst of 16 mismatch samples | at most 5.7 mW | 4.62 mW (sample 2) | | | power |
| gain loss at 400 mVpp out against a tenth of it, high range | -1 to 1 dB | 0.18 dB | 0.10 dB | 0.46 dB | compression |
| gain loss at 400 mVpp out against a tenth of it, low range | -1 to 1 dB | 0.04 dB | -0.05 dB | 0.32 dB | compression |
| vreg peak at enable, trimmed code | at most 1.5 V | 1.147 V | 1.218 V | 1.077 V | startup |
| vreg peak at enable, code 7 | at most 1.5 V | 1.421 V | 1.424 V | 1.418 V | startup |
| lowest vreg after enable, trimmed code | at least -50 mV | -2.9 mV | -4.1 mV | 0.2 mV | startup |
| lowest vreg after enable, code 7 | at least -50 mV | -2.8 mV | -3.9 mV | -1.2 mV | startup |
| vreg peak from power-up, code 7, supplies rising in 10 us in either order or together, en low until both have settled | at most 1.5 V | 1.422 V | 1.424 V | 1.428 V | power_up |
| lowest vreg from power-up, code 7, the same sequences | at least -50 mV | 0.0 mV | 0.0 mV | 0.0 mV | power_up |
| filter output common mode against vcm | at most 50 mV | 1.0 mV | 2.4 mV | 0.3 mV | startup |
| TIA output common mode against vcm, both ranges | at most 50 mV | 14.7 mV | 13.0 mV | 15.6 mV | startup |
| Nauta cell DC gain at the unit-G supply | at least 34 dB | 37.1 dB | 39.5 dB | 35.0 dB | nauta_cell |
| Nauta cell output conductance, worst of 16 samples | above 0 | 0.52 uS (sample 2) | | | nauta_cell |
| common mode left 1 us after an I and Q kick | at most 1 mV | below 1e-6 mV | below 1e-6 mV | below 1e-6 mV | filter_cm |
| trim step, smallest and largest | 62 to 76 mV | 69.0, 69.1 mV | 69.0, 69.2 mV | 68.9, 69.0 mV | regulator_codes |
| offset loop phase margin | at least 50 deg | 84.6 deg | 85.0 deg | 84.1 deg | regulator_loop |
| vdd less the ibias pin voltage | at least 0.3 V | 0.80 V | 0.62 V | 0.98 V | reg_bias |
| TIA input pair Vds above saturation | above 0 | 391 mV | 307 mV | 511 mV | tia_alone |
| TIA alone, gain loss of 250 uA peak against 25 uA, low range | -1 to 1 dB | -0.18 dB | -0.19 dB | -0.19 dB | tia_alone |
| input noise, high range, with margin | at most 7.2 pA/rtHz | 5.44 | 4.10 | 6.90 | noise |
| image rejection of the model alone | at least 30 dB | 36.12 dB | 35.42 dB | 35.95 dB | model_alone |

A gain that rises with level counts as a negative loss in the compression rows. The figures
follow the change of the TIA and the filter's input cells for the noise margin (doc/failures.md): Rf twice
as long with one input cell a branch, and the TIA's first stage at twice its current with Miller
capacitors of twice the area. Against run P (the `.ci/run` of 9d20b3c, before the change),
noise_high fell from 6.05, 4.59 and 7.61 pA/rtHz to 5.44, 4.10 and 6.90, noise_low from 54.6,
40.5 and 70.8 to 51.2, 38.1 and 65.9, the TIA's margins rose, and the power rose from 4.555 to
4.573 mW at tt. The TIA's output common mode moved from within 6.6 mV of vcm to within 15.6 mV, and
the model's output compression fell from 500 to 463 mVpp at ff_hot, still above its stretch row.

The servo mode's rows are the project's own. Their figures also come from run T. Since run P
(9d20b3c) the search takes 15.28 us against 19.28 us in run Z, after the blank between decisions
was cut from 0.875 to 0.375 us.

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| channel centre over replica f0, eight coarse codes | -1.5 to 1.5% | -0.11 to 0.05% | -0.28 to 0.18% | -0.34 to -0.04% | T, servo_tracking |
| the same, worst of 16 mismatch samples | -1.5 to 1.5% | -0.53% (sample 14), 0.37% | | | T, servo_tracking |
| replica f0 at the code the loop found | 1.98 to 2.02 MHz | 1.9975 MHz (code 238) | 1.9897 MHz (code 272) | 2.0181 MHz (code 180) | T, servo_loop |
| the same, 16 mismatch samples | 1.98 to 2.02 MHz | 1.9919 (sample 11) to 2.0098 MHz (sample 5) | | | T, servo_loop |
| search time from tune rising | at most 100 us | 15.28 us | 15.28 us | 15.28 us | T, servo_loop |
| vreg peak from tune rising | at most 1.5 V | 1.216 V | 1.319 V | 1.215 V | T, servo_loop |
| channel centre at the code its own search found | 1.94 to 2.06 MHz | 2.0034 MHz (code 238) | 1.9975 MHz (code 272) | 2.0125 MHz (code 178) | T, servo_channel |
| the same at -40 C and 85 C | 1.94 to 2.06 MHz | 2.0016, 2.0055 MHz | 1.9975, 2.0019 MHz | 2.0115, 2.0125 MHz | T, servo_channel |
| image rejection in hold after the search | at least 30 dB | 35.98 dB | 36.20 dB | 35.77 dB | T, servo_channel |
| the same at -40 C and 85 C | at least 30 dB | 36.09, 35.89 dB | 36.20, 35.99 dB | 35.96, 35.77 dB | T, servo_channel |
| power in servo mode, 16 mismatch samples | at most 6 mW | 5.481 to 5.556 mW | | | T, servo_power |
| detector offset, as a share of f0 | -0.25 to 0.25% | -0.082% | -0.082% | -0.082% | T, tune_alone |
| overlap of neighbouring coarse codes through the fine range | at least 0 mV | 5.38 mV | 4.94 mV | 5.84 mV | T, tune_alone |
| fine step, largest and smallest | 0.5 to 1.25 mV | 1.182 mV | 1.177 mV | 1.188 mV | T, tune_alone |
| vreg at code 511 | at most 1.5 V | 1.460 V | 1.462 V | 1.458 V | T, tune_alone |
| fine DAC current into the tap with fine_en low | -100 to 100 pA | 0.06 pA | 0.004 pA | 18.9 pA | T, tune_alone |
| tune block power in hold | at most 40 uW | 24.9 uW | 21.3 uW | 29.1 uW | T, tune_alone |
| failures found by the tune logic's testbench | 0 | 0 | | | T, tune_logic |
| toggles of the tune logic in 500 us of hold with clk running | 0 | 0 | | | T, tune_logic |

In runs T and Q, as in run P, ngspice stopped one whole-channel run (tt at -40 C in T and Q, ff_hot
at -40 C in P) with a timestep too small; it finished on its second attempt, with 0.7 of the
largest step (okefa/servo.py, doc/failures.md). The loop, replica and tune-block figures are on schematics;
the channel figures (servo_channel, servo_tracking, servo_power) are on the transistor channel with
the extracted section. The detector offset and the coarse-code overlap were also run once over 16
mismatch samples at tt on commit 5d3813f, with the windows of four periods that the logic then
used (offset -0.19 to +0.08%, overlap at least 3.43 mV); that run has not been repeated with the
present two-period windows, and tune_alone is not sampled in CI.

The drawn section is signed off on its own in signoff/okefa_section.toml. Run T ended SIGNOFF
PASS there, and the figures below are run T's: zero DRC errors in the kit's KLayout deck, an LVS
match and a capacitance-only extraction for the section and the Nauta cell it places, and the
planted layout fault caught.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| centre of the section alone after trim, extracted | 1.8 to 2.2 MHz | 2.082 MHz | 1.996 MHz | 2.034 MHz | section |
| section area, drawn | | 41,795 um2 | | | layout |
| Nauta cell area, drawn | | 428.7 um2 | | | layout |

Six crossings of the specification's ranges (slow and cold at high supplies, fast and hot at low
supplies, fast and cold, slow and hot, and each process corner with the other corner's passives)
were run outside CI by `make crossings` (JOBS=8) on bf267d8. Every row there is met but the
stretch row noise_low (36 of 37): doc/crossings.md holds every figure and the command that made
it. noise_high runs from 4.04 to 7.03 pA/rtHz, the highest at the fast, hot, low-supply crossing,
within noise_high_margin's 7.2, and noise_low from 37.3 to 67.6 pA/rtHz. The centre after trim
lies from 1.94 to 2.12 MHz over those crossings at -40 C and 85 C, and the section alone from 1.87
to 2.04 MHz. The lowest vreg after enable there is -4.1 mV, at ss_bcs. The TIA alone's low-range
loss runs from -0.10 to -0.31 dB. The servo loop bench, with the blank of three quarters of a
period, found a replica f0 from 1.993 MHz (ss_hot, code 500) to 2.018 MHz (ff_hot_low, code 180),
and its highest vreg peak was 1.481 V, at ss_hot; all six loop runs finished on their first
attempt. The power_up bench has not been run at the crossings.

![Layout of okefa_section](doc/okefa_section.png)

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| iinp, iinn, qinp, qinn | input | about vcm | mixer currents, I and Q |
| ioutp, ioutn, qoutp, qoutn | output | about vcm | filter outputs to the ADC |
| vdd | supply | 1.08 to 1.32 V | core supply of the TIAs and the bias, rising from 0 V over at least 10 us |
| vdd33 | supply | 3.0 to 3.6 V | regulator supply, rising from 0 V over at least 10 us |
| vss | ground | 0 V | |
| vref | input | 1.1 V | regulator reference, draws no DC current (gates only) |
| ibias | input | below vdd - 0.3 V | bias current of 10 uA into the pin |
| en | input | 0 or vdd | high enables the channel, held low at power-up until vdd and vdd33 have both settled |
| range | input | 0 or vdd | high selects the high range (80 dBOhm), low the low range (60 dBOhm) |
| trim2, trim1, trim0 | input | 0 or vdd | trim code 0 to 7, a higher code gives a higher vreg and centre frequency |
| vreg | output | 0.94 to 1.42 V (trim mode), 0.90 to 1.46 V (servo mode) | filter supply, for observation only |
| clk | input | 0 or vdd | 32 MHz from the radio's crystal oscillator, used in servo mode only; may stop while tune is low |
| tune | input | 0 or vdd | high searches (first time after en) or tracks, low holds the code |

The complex output is z = I + jQ with I = v(ioutp) - v(ioutn) and Q = v(qoutp) - v(qoutn). A tone at
positive frequency has I leading Q by 90 degrees.

## Servo mode

| Phase | tune | What the logic does |
|---|---|---|
| trim mode | low since en rose | coarse legs from trim2..0, fine DAC, replica and detector off |
| search | first high after en | blanks 2 us with the replica on, then 9 decisions from code 256, steps 128 down to 1 and a last 1, each a window of two reference periods and the next after a blank of 0.375 us; 15.25 us |
| tracking | later highs, after a search completed | blanks 2 us, then one decision a window with blanks of 0.375 us between, the code up or down by one |
| hold | low | the code is frozen and the logic is static even with clk running, replica and detector off, fine DAC on |

en low clears the code to 256 and the mode to trim asynchronously. The regulator and the DAC read
only the register of decided codes, so a search that tune cuts short holds the last decided code
and starts again from 256 at the next tune-high. The SoC raises tune once after enable, while the
radio is idle, for at least 20 us, and again between packets to follow the die's temperature (see
the datasheet for the drift at a held code). In hold no 2 MHz edge of the loop reaches the channel.


Two commands do all the set-up and the work. Both install the Python packages that the project
imports (numpy, pytest and matplotlib) first.

| Command | What it does |
|---|---|
| `make irr` | trim search and the acceptance transient at typical, printing the trim code and the rejection |
| `make check` | the tests of the measurement code, the drawn section's Magic views from its script, the Verilog-A model compiled from model/ by OpenVAF, the tune logic compiled by Icarus for d_cosim, then `signoff run` on every configuration in signoff/ |

`make check` is the test command that CI runs (`.ci/run`). It takes longer than the 30 minutes
on 8 cores that CI aims at: run P took 50.2 minutes on 8 cores (spec rows 43.7 minutes, planted
faults 6.0), run Q 50.6 (43.6 and 6.4) and run T 50.9 (44.8 and 5.4), against 56.5 for the
`.ci/run` of ec10609, 57.2 for run Z and 77.5 for run X. Run T added the power_up bench, about
3 CPU-minutes a corner. Of run P's 319 CPU-minutes of spec rows (each run timed from its
folder), the whole-channel servo transient took 74 (about 8 minutes a run at nine conditions), the
loop bench 44 over its 19 runs, the acceptance transient 39 over its 19 runs, the servo power bench
26 over its 16 samples and the tracking bench 22. In run P the benches started in the order of the
first rows that use them, and the last six minutes ran only the three tune_alone corners; the
project's rows of the longest benches now come first, and in run Q the spec rows took 43.5 minutes
for 343 CPU-minutes, within a minute of an even spread over 8 cores. doc/failures.md has what was
tried in three passes, and the time stands in signoff/pending as not met. `make check` prints
signoff/pending, the list of what is not met or not built yet, before the sign-off. The list holds the drawn TIA's own
configuration, whose locked limits are in signoff/okefa_tia.limits.toml and which is not built
yet. `signoff run` ends with SIGNOFF OPEN while a failing row stands on the list, and only SIGNOFF
PASS is signed off.

Other targets, not run by CI:

| Command | What it does |
|---|---|
| `make layout` | the section's Magic views (layout/*.mag, layout/okefa_section.gds) from layout/okefa_section.tcl |
| `make picture` | doc/okefa_section.png from the section's GDS, through KLayout |
| `make crossings` | every block's shortest bench at the crossings, written to doc/crossings.md |
| `make datasheet` | the curves in doc/ (response.png, spectrum.png, noise.png, startup.png) from the raw files that `signoff run` leaves in build/signoff/okefa/spec, and the area estimate of the blocks that are not drawn |
| `make records` | selectivity, two-tone, blocking and compression on the model at tt, ss_cold and ff_hot, and two two-tone levels on the transistors at tt, written to doc/records.md with its plots |

## Tools

| Tool | Use |
|---|---|
| signoff | sign-off of every row over corners, mismatch and planted faults, and DRC, LVS and extraction of the drawn section; required |
| ngspice 45 | every simulation |
| Magic | the section's layout from its script, and its extraction through signoff |
| OpenVAF | the Verilog-A model, compiled for ngspice |
| KLayout, netgen | DRC with the kit's deck and LVS, through signoff; the layout picture |
| IHP SG13G2 PDK under $PDK_ROOT | device models, device generators and rule decks |
| Python 3 with numpy, pytest and matplotlib | measurement code and its tests, the plots of the datasheet and the records |
| Icarus Verilog 13, with ngspice's d_cosim shim | the tune logic's testbench, and the logic in the servo benches |
| GNU make, patch | the two commands, and planted faults |

## Files

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit per block, and the analog channel okefa_core |
| rtl/ | the tune logic in SystemVerilog |
| benches/ | ngspice testbenches, in lib/ the channel harness, the logic's d_cosim wiring, the trim and servo searches and the loop-gain margin, in logic/ the tune logic's testbench and d_cosim wrapper, in model/ the decks of the model benches, and the configurations and scripts of the crossings and the records |
| model/ | the Verilog-A Nauta cell and TIA, and the model blocks that put them in the channel |
| okefa/ | measurement code (raw-file reader, complex FFT, AC and noise arithmetic), the model benches, the servo benches, the records and the area estimate |
| tests/ | tests of the measurement code and the trim search, their cases, and the planted faults |
| layout/ | the section's Magic script and the script of its picture |
| signoff/ | the configurations of the channel and the drawn section, the copies of the locked limits and the pending list |
| doc/ | datasheet, design review table, record of design failures, crossings run, records on the model, and the plots with their scripts |
