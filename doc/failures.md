# Design failures

Each entry is a failure met while the channel was designed, with its cause and the fix now in the
design.

## Nauta cell and filter

**Filter current 50% over the budget.** Cells sized for G = 90 uS drew 67.7 uA each, and the filter
took 2.18 mA from vreg (7.2 mW from vdd33 alone). The input inverters reach a gm/Id of only 10.6 per
volt at vreg = 1.30 V and a trip point of 0.59 V, against the 18 per volt of the budget, and the
ratio is fixed by vreg and the thresholds whatever the widths. Fix: the unit G is 60 uS (every width
and capacitor scaled by 2/3). The filter draws 1.46 mA, the channel 5.88 mW at tt, and the
high-range noise is 6.32 pA/rtHz at tt.

**Cell gain of 29 dB with load inverters larger than the cross-coupled ones.** The gds of all six
inverters adds about 3 uS of differential output conductance, so the load and cross-coupled pairs
must not add more. Fix: the cross-coupled inverters are 4% wider than the loads and cancel most of
the gds. The output conductance stays positive in all 16 mismatch samples (worst 0.28 uS).

**Trim that could not follow temperature at the process extremes.** At a fixed supply the cell G of
the first cut (input inverters 1.5u and 6u, l 3u, unit G at 1.30 V) fell 1.5 times from -40 to 85 C,
because the inverters ran at a high overdrive where mobility sets gm. The supply for the unit G moved
from 1.07 V (ff, -40 C) to 1.57 V (ss, 85 C), while the codes spanned 1.145 to 1.448 V, and a divider
from vref can never go below vref. Measured in the channel after trim, ff at -40 C centred at 2.51 MHz
at code 0 and ss at 85 C at 1.62 MHz at code 7. A sweep of the cell (sizes from l 0.13u to 3u, run
with a throwaway deck at tt, ss and ff and -40, 27 and 85 C) showed that a lower overdrive cuts the
temperature spread but widens the process spread by about as much, so that G at a fixed supply
spans about 2.0 times over process and temperature for every size, 2.5 times with the capacitor
corner. Fix: input inverters a third wider (1.75u and 8u), which reach the unit G near 1.16 V at tt
with a spread of about 1.2 times over temperature, and a regulator that reaches below vref (see
the regulator). The cell current fell from 45.9 uA to 36.7 uA at tt, and the channel from 5.88 mW
to 4.59 mW.

**Cell gain of 35.3 dB at ff_hot with L = 2 um.** Fix: L = 3 um, which gives 37.2 dB at ff_hot.

**A parameter named ln broke the kit's model expressions.** It shadowed the ln() function. Fix:
renamed.

**cap_cmim and cparasitic instances named with a c prefix gave an unknown parameter.** They are
subcircuits. Fix: x prefix.

**A replica left at an old sizing gave 7 mV of output common-mode error.** Fix: the replica is an
input inverter of the current sizing.

## TIA

**Common-mode phase margin of 24 to 36 degrees.** The CMFB diode drove loads twice its size, which
put a pole near 15 MHz. Fix: loads equal to the diode and a 2.5 kOhm zero resistor in series with
each Miller capacitor.

**Output common-mode error of 20 to 40 mV.** The CMFB tail was in triode and the mirrors differed in
Vds. Fix: wider references, L = 2 um bias mirrors and a 3.5 to 1 split between the sense device and
the references.

**Range step of 20.3 to 20.6 dB.** The low range lost gain through feed-through while the amplifier
DC gain was only about 36 dB. Fix: the class-AB mirror ratio went from 0.5 to 0.83.

**Supply of 361 uA.** Channel-length modulation made the class-AB mirror about 20% high. Fix: the
fixed sink and the mirror were resized from the operating-point currents.

**Transimpedance of 92.2 dBOhm at ss_cold and 78.0 at ff_hot.** The always-on transmission gate in
series with Rf had its channel at vcm, so at ss, -40 C and 1.08 V the NMOS had little drive and the
PMOS sat at threshold (1.5 to 19 kOhm for the 4u/8u gate, against 0.27 to 1.1 kOhm at tt and
ff_hot). Fix: Rf alone in the high range, and Rf/9 switched in by an sg13_hv NMOS whose gate a level
shifter drives to vdd33. An hv switch of 20 um in series with Rf, with one nine times wider in the
low range, gave the same spread of transimpedance, but it put 132 fF on each input in the high range
against 37 fF and cost 3 degrees of low-range margin.

**TIA output common mode 54 mV above vcm at ss, 85 C and vcm 0.68 V.** The load diode needed 0.74 V of
Vsg there, which left the CMFB sense device in triode. Fix: loads and diode of 10u, and a CMFB pair at
l = 0.5u. The error is now at most 13 mV from vcm 0.39 V to 0.67 V.

**Tails near triode at ff, -40 C and vcm 0.42 V.** Fix: the bias diode and the tail copies twice as
wide at the same current, in 5u fingers, so that the copies keep their ratio. The pair tail keeps
31 mV above its saturation voltage at vcm 0.39 V. The CMFB tail is 28 mV below its own at vcm 0.42 V,
which costs some CMFB gain but leaves the output common mode within 6 mV of vcm.

**High-range noise of 8.17 pA/rtHz at ff_hot once the gain was mended.** The filter alone gives
6.75 pA/rtHz there, and the TIA gave 4.66, mostly from its input pair and loads. Fix: the pair at
80u/0.5u and 30 uA, paid for by a class-AB quiescent current of 60 uA instead of 78 uA. The TIA gives
3.53 pA/rtHz and the channel 7.62 at ff_hot, at 27 uA less from vdd than before.

**Output common mode 22 mV off after the pair current rose.** The CMFB tail must carry 0.79 of the
pair tail for the sense and reference devices to balance at vcm. Fix: the CMFB tail resized to 50u.

**Low range compressed at 170 to 172 mVpp.** The class-AB stage sank 0.83 of a mirror of the
opposite side's output PMOS plus 10 uA, so its peak current was tied to its quiescent current and
the TIA's DC transfer folded at an input of 78 uA in the low range, while 400 mVpp across Rf/9
needs about 200 uA per side (model_linearity in `signoff run signoff/okefa.toml` on c65c0fb).
Fix: a floating class-AB pair on each side (a Monticelli stage): a floating PMOS and NMOS between
the two output gates, biased from translinear stacks, hold the sum of the output gate voltages,
so each output idles at 49 uA at tt and sources or sinks 250 uA for about 0.1 V more gate drive.
The compression bench on the transistor channel now reads a loss of -0.19 to 0.09 dB (negative
where the gain rises) in the low range and 0.09 to 0.36 dB in the high range over the three
corners for 400 mVpp at the output (`signoff run signoff/okefa.toml` on 7f72871).

**Floating-pair stack sink in triode at ss_cold.** With the wells of the floating PMOS and of its
stack copy on vdd, the body effect added about 80 mV to their gate drive at ss_cold, and the
5 uA stack sink below them was left in triode under 1.08 V. Fix: each of these PMOS has its well
on its own source. The stack sink keeps 28 mV above its saturation voltage at ss_cold (tia_alone
stack_sink_vds_margin_mv, same run).

**High-range noise with 5% margin at ff_hot.** noise_high read 6.05, 4.59 and 7.61 pA/rtHz at tt,
ss_cold and ff_hot. The noise bench now prints each block's share of the output noise power at 2
MHz, from ngspice's own contribution of every device (benches/noise.sp, okefa/channel.py). At
ff_hot the two TIAs gave 22.1% (input pairs 8.1, loads 8.0, Rf 3.5, floating-pair sinks 1.3, CMFB
references 1.0), the filter's input cells 8.2%, its three sections 16.5, 20.0 and 23.2% and its
inductor-node cells 10.0%; the regulator and the bias gave less than 1e-6 (one `signoff sim` run
of the noise bench at ff_hot on eaa4ff0 with the breakdown added). The filter's current comes from
vdd33 through the regulator, and servo_power stood at 5.56 mW of its 6, so a larger filter was
out; the TIA, on vdd, was the lever. Each attempt below is one run at ff_hot unless it says more.
- Rf twice as long (unit_length 28.32u) with one input cell a branch instead of two, which keeps
  the transimpedance (79.88 dBOhm at tt against 79.93): 7.22 pA/rtHz, the TIAs 17.1%. The mixer's
  2 kOhm a pin, not Rf, sets how the first stage's voltage noise reaches the input, so that part
  fell by only about a quarter.
- and the first stage at twice its width and current (pair, tail, loads, CMFB sense, references,
  tail and diode): 6.88 pA/rtHz, the TIAs 10.5%; power 4.573 mW at tt against 4.555, since the
  input cells saved pay for it. But the TIA's loop at ff_hot fell to 48.3 degrees in the low range
  and 45.3 in common mode, with twice the gm against the same Miller capacitors.
- Fix: the Miller capacitors at twice the area (34 um square): margins of 86.9, 72.7 and 74.4
  degrees at ff_hot and 92.5, 71.3 and 73.1 at ss_cold (high, low, common mode); noise_high 6.90
  pA/rtHz at ff_hot and 5.44 at tt, noise_low 65.9 and 51.2; compression loss 0.46 and 0.32 dB at
  ff_hot and 0.10 and -0.05 dB at ss_cold (high, low). Run before the Miller change:
  tia_pair_headroom 307 mV and tia_low_range_loss -0.19 dB at ss_cold, startup at ss_cold met with
  the TIA's output common mode 13 mV from vcm, and irr at tt 36.27 dB. A project row,
  noise_high_margin, holds noise_high at 7.2 pA/rtHz or less at every corner.
Run Q (`.ci/run` of bf267d8, SIGNOFF PASS, every row met): noise_high 5.44, 4.10 and 6.90 pA/rtHz
at tt, ss_cold and ff_hot, the TIAs 12.7, 15.0 and 10.4% of it; noise_low 51.2, 38.1 and 65.9;
power 4.573 mW at tt and at most 4.62 mW over the samples, servo power at most 5.556 mW; TIA
margins of at least 86.9, 71.3 and 73.1 degrees (high, low, common mode); compression loss at most
0.46 dB; the TIA's output common mode within 15.6 mV of vcm, against 6.6 mV before. At the
crossings (`make crossings` on bf267d8) noise_high reads 4.04 to 7.03 pA/rtHz, the highest at the
fast, hot, low-supply crossing.

## Regulator and bias

**31 nA per bias output with en low at ff_hot.** The lv mirror conducts below threshold at 85 C.
Fix: the cascode gates sit on en, which cuts it to 12 pA.

**Every code sits 9 to 12 mV low.** The 1 MOhm pull-up on the pass gate draws about 1 uA through the
amplifier, which offsets the tap by about -8 mV. Not removed, because it is on the safe side of the
1.5 V rating. The divider's values are now set with it included (0.94 V at code 0, 1.423 V at code 7).

**Codes that followed the resistor corner.** The first offset current that let code 0 sit below
vref was a copy of the bench current into the divider tap. Its drop across the top resistor (0.27 V)
moved with the rppd corner, so every code sat 24 mV low at wcs and 22 mV high at bcs. That is the
wrong way at ss_cold (wcs) and ff_hot (bcs), and ss at 85 C with wcs passives centred at 1.78 MHz at
code 7. Fix: a follower loop holds vref across an rppd resistor and a mirror feeds that current into
the tap, so the offset is vref times a ratio of two rppd resistors. The codes now move by at most
3 mV over the corners and temperatures, and the centre lies within 4.6% of 2 MHz over the grid of
tt, ss and ff with either passive corner at -40, 27 and 85 C.

**Start-up run void at ss_cold.** With the bias off, the follower gate of the offset loop had no DC
path, and the operating point of the disabled channel failed (timestep too small at the transient's
operating point, startup bench, code 7 in the low range). A 1 MOhm rppd from that gate to the
follower's source fixed the operating point but moved every code up by 31 mV, because the loop had
to source its current. Fix: a diode-connected hv NMOS of w = 0.5u and l = 20u in that place, which
carries about 20 nA in use and leaves the codes within 1 mV of their values without it.

**Trim-step rows re-set to the new steps.** The steps grew from 44.5 mV to 69 mV, because the codes
now span 0.94 to 1.42 V for the wider process and capacitor spread of the lower-overdrive cells.
The project's own rows were set to 35 to 55 mV for the old steps and now hold 62 to 76 mV. They
hold no limit of the specification, which bounds the centre frequency, and the centre rows are
unchanged.

**vreg below ground at enable.** The startup bench read a lowest vreg of -217 mV at tt, -287 mV at
ss_cold and -120 mV at ff_hot at the trimmed code (-207, -275 and -115 mV at code 7), and a lowest
filter output common mode of -67, -88 and -37 mV. At tt the tail pulled the pass gate from 3.30 V
to 2.80 V at the lowest point, 184 ns after en, and vreg stayed below ground for 265 ns, until the
gate reached 2.75 V and the pass device conducted. Until then the tail current was drawn through
xmiller out of vreg, which has only a few pF of its own while the filter is off. Fix: a copy of
the tail device (xkeeper) from vdd33 to vreg on tail_bias, which feeds vreg the tail current while
vreg sits near 0 V and is off above tail_bias (0.64 to 0.81 V). The lowest vreg is now -0.4,
-0.003 and +1.4 mV at the trimmed code and -0.02, -0.002 and +0.4 mV at code 7, and the lowest
output common mode -0.26 mV (startup bench on f767a5e). With the TIA's floating class-AB stage
the lowest vreg reads -6.7, -9.4 and -3.4 mV at the trimmed code and -6.8, -9.4 and -4.9 mV at
code 7 (`signoff run signoff/okefa.toml` on 7f72871). The vreg peaks and the final common modes are unchanged, the
common-mode settling moves by at most 3 ns, the phase margins by at most 0.01 degree, and the
trim steps, ibias headroom and power not at all.

**vreg above 1.5 V when a supply rises fast.** Neither the datasheet nor the README gave a supply
sequence or a rise time, en may be tied to vdd, and the startup bench raised en with both supplies
already up. On e678f4f, with vdd and vdd33 rising from 0 V in 1 us together and en held low at
code 7, vreg reached 1.82 V at tt and 2.04 V at ff_hot; with en tied to vdd and vdd33 rising after
vdd it reached 1.50 V at code 7 even with a 50 us rise (whole channel with ramped supplies, a deck
that was not kept). With the bias off only the 1 MOhm pull-up holds the pass gate up, and with the
3.75 pF Miller capacitor and the gate's own capacitance the gate lags vdd33. At tt, code 7, en low
and a 1 us rise the gate ended the ramp 1.23 V below vdd33 and the pass device carried 4.9 mA.
With en high, vdd33 rising takes the regulator out of dropout, and vreg overshoots while the loop
recovers. The power_up bench with a 1 us rise, run once at tt through `signoff sim`, read 1.81 to
1.82 V in all three orders. Fix: the circuit, which misses no row, is unchanged. The datasheet and
the pin tables require en low until both supplies have settled and each supply to rise over at
least 10 us, and the power_up bench holds that sequence at code 7 with vdd first, vdd33 first and
both together (rows power_up_vreg_peak and power_up_vreg_low). With 10 us rises and en low, vreg
reached 1.01 to 1.02 V at tt, 0.88 to 0.92 V at ss_cold and 1.08 to 1.11 V at ff_hot before en
rose, and 1.422, 1.424 and 1.428 V after it (`signoff sim` of power_up at each corner). Run T
(`.ci/run` of 418d19d) printed the same peaks, and a lowest vreg of 0 mV at every corner.

## Benches

**The cell bench printed zero when its search found no supply.** With no vreg from 1.10 to 1.50 V
giving the unit G (ff at -40 C, ss at 85 C), vreg_unit_g_v and gain_db kept their initial zero and
were printed. Fix: the search starts at 0.70 V, and when nothing is found the deck prints no figure
and quits with exit code 1, which voids the run. Checked once with a target G of 600 uS, which no
supply reaches: the row read "not measured" and failed.

**Timestep too small at the stop time of a mismatch sample of irr.** ngspice stopped at 20 us exactly
in sample 10. Fix: the transient stops at 20.05 us, and the last 20 cycles are taken.

**Noise run with no data.** A .save line that limits the saved vectors also dropped the noise
spectrum. Fix: the noise bench saves everything.

**Control vectors lost between analyses.** A vector made with let belongs to the current plot, so
the next analysis hides it, and a loop index kept that way expanded to nothing in alterparam. Fix:
loop state is kept in shell variables (set), and a vector from an earlier run is read through its
plot name.

**The planted cross-cell fault crashed the centre measurement instead of failing it.** With one
cross cell of each section reversed, the channel keeps a large gain down to DC and a second hump
near 2 MHz. The trim search took the outermost -3 dB crossings while the AC script looked for
crossings around the highest point, which lay at the start of the sweep, so the script found no
lower edge and stopped. Fix: both take the outermost crossings, sweeps start at 1 kHz, and a band
that holds at the first point is taken to reach DC (lower edge 0 Hz). The faulted channel then read
1.26 MHz at tt on the schematic section and failed the centre frequency row.

**meas lines printed as figures.** meas prints its own name = value lines, which the sign-off reads.
Fix: loop-gain crossings and trim crossings have names that no row uses.

## Layout

**Contact bars where device rings met.** Devices that abut share a guard-ring line, and the contact
arrays that two generated devices put in that line were offset from each other. The KLayout deck
read their union as contact bars (CntB.a1, CntB.b, CntB.b2 and CntB.h1, 60 errors in one Nauta
cell). Fix: only the right-hand device of an abutting pair draws contacts in the shared line.

**LVS found no okefa_nauta.** The section's schematic instantiates the Nauta cell but does not hold
it. Fix: okefa_nauta is a cell of the section's configuration with its own drawn layout, so it gets
DRC and LVS of its own. Its ports then needed labels in the subcell.

**LVS refused the estimated wire loads.** The cparasitic lines of the section are ideal elements
that no layout can hold. Fix: removed, and the extracted netlist carries the wiring capacitance
(1.23 pF in all, 110 to 125 fF from each node to vss).

**Node capacitors larger than the MIM generator draws.** The kit's cap_cmim generator stops at 30 um
a side, and netgen compares the summed area and perimeter of parallel MIMs within 1%. Fix: each
54.5 um capacitor is four 27.22 um units in the layout and in the schematic. The capacitance moves
by 0.03%, because the longer edge makes up for the smaller area.

**Side coupling from I to Q of 111 fF.** The first extraction gave 111 fF from ip to qp and from in to
qn, but only 18 fF from ip to qn and from in to qp, because the buses ran in the same order in
every channel. Unbalanced coupling turns part of the wanted signal into image. Fix: the bus order
alternates between the two capacitor channels and between the two track sets of the cell channel,
which leaves 72 fF against 53 fF.

**Planted cross-cell fault no longer caught.** Once the channel benches ran on the extracted
section, the cross_cell_sign patch to the section's schematic changed nothing that was simulated,
and the centre stayed at 2.04 to 2.10 MHz. Fix: the patch makes the same slip in the layout script
(LVS still matches) and remakes the layout. The channel then reads 1.40 to 1.47 MHz at the three
corners and fails the centre frequency row.

**Widths off the 5 nm grid.** The generator centres each device, so the schematic's 0.858 and
0.893 um NMOS widths were drawn as 0.86 and 0.89 um. Fix: the schematic takes the drawn widths,
and the PMOS loads and cross-coupled devices became 3.94 and 4.06 um, so that the output
conductance stays positive in every sample at ss_cold (0.20 uS in the worst of 16) while the cell
gain is 35.0 dB at ff_hot.

**Centre frequency 3% low on the extracted section.** The extracted wiring and the estimated wiring
between the sections added capacitance at every node, and the section alone read 1.814 MHz at
code 7 at ss, 85 C with wcs passives (make crossings). Fix: node capacitor units of 26.8 um in
place of 27.22 um, in the section and at the inductor node, which centres tt at code 3.

## Model

**Operating point of the model channel all NaN.** The fifth-order output term was written as
pow(vo, 5), which OpenVAF evaluates as exp(5 ln vo), so every negative vo gave NaN. Fix: the
term is a plain product.

**Model trim search stuck on one code.** The cells' supply current was a constant sink on vreg, so
during the Newton iterations of an operating point vreg could be pulled below ground and the
search at some codes failed silently and kept the previous code's response. Fix: the fitted
figures hold inside the fitted supply range only, and the supply current falls to zero with vreg
below it. Every code then converges, and the model centres at 1.950 MHz at code 3 at tt against
1.949 MHz on the transistors.

**A .control section that arrives through .include ran out of order.** The model bench first
included benches/irr.sp's trim search by .include from a deck written in its run folder, and
ngspice ran the loop with the same code eight times and the search again after the transient.
Fix: the bench writes the project's includes in place, as the sign-off does for its own decks.

**Model's third-order product 4.6 dB below the transistors'.** At 16 uA per tone at tt the model
channel put out a product 4.6 dB below the transistor channel's, so the datasheet's intercept from
the model was about 2.3 dB optimistic (records cross-check on c65c0fb). Hybrid runs of the two-tone
deck at tt (throwaway decks through `signoff sim`, with one block as transistors and the other as
the model, on the TIA of the floating class-AB pair) found three causes:

- The cell's shape was one least-squares fit of five odd terms over the whole surface (vd to
  0.6 V, vo to 0.8 V), which left 60 nA of residual and cubic terms far from the cell's own about
  the origin. With tones of 0.1 V each on the outputs of one cell whose inputs were held, the
  old fit in the Verilog-A cell gave 0.73 nA of product against 1.86 nA from the transistor cell
  (throwaway cell decks at tt).
- The cell's supply current rises with vd^2 and vo^2 (0.89 G per V^2 each), so the signal
  ripples vreg through the regulator's output impedance, and vreg moves every cell's G. With the
  model TIA and the transistor filter, the product at 8 and 16 uA was 42.2 and 315.8 uV with the
  regulator alone and 21.7 and 155.9 uV with 10 nF added on vreg, against 22.8 and 164.5 uV on
  the model channel whose cells drew a constant current.
- The TIA distorts the 7 and 12 MHz tones, where its loop gain is low, into a product that
  partly cancels the filter's, while the model TIA was linear below its current limit.

Fix: the cell's odd terms to the third order come from a fit within 0.16 V of the origin and the
fifth and seventh orders from the surface out to 0.6 V, the supply current gets even terms fitted
the same way, and the model TIA gets two third-order terms, one on its output and one on its
loop's error, fitted to a two-tone at 7 and 12 MHz from the mixer's 2 kOhm per pin. In the same
throwaway runs the model's product came to 34.7 and 247.1 uV against 31.9 and 255.7 uV on the
transistors. The records' cross-check now runs both levels (doc/records.md).

**Surface precision suspected, wrongly.** The first guess for the model's low product was the
DC solution's tolerance. A cut of the surface at reltol 1e-7 failed to converge (timestep too
small at vd = -0.16 V), and one at reltol 1e-5 gave the same currents as the default to the last
printed digit (a throwaway deck at tt). The surface was precise, and the fit was at fault (above).

**Model gain that rose past 0.4 V.** With the shape held at the edge of a 0.4 V fit but the
linear term left free, the model channel's gain rose again past its 1 dB point, to 2.4 Vpp at
300 uA in the high range, more than the cells' supply allows. Fix: the model holds the whole
differential current at the edge of its fitted range, 0.6 V, as the inverters run out of supply,
and the output then saturates near 840 mVpp (a throwaway model_linearity run at tt).

**High range compressed at 350 mVpp at ff_hot on the model.** The same five-term fit gave the
model's filter its early compression at ff_hot. On the transistors, the compression bench reads
a loss of 0.36 dB at ff_hot for 384 mVpp at the output, so the circuit itself was not short of
linear range there, and no change to the cells was needed.

**Model channel with no operating point.** The Verilog-A TIA took its input current between its
two inputs only, so nothing held the inputs' common mode, and every operating point of the model
channel met a singular matrix at iinp and qinp and fell back to a transient one. Fix: the model
holds the input common mode at vcm through the feedback resistance, as the transistor TIA's
feedback resistors do. The model's image rejection moved by less than 0.01 dB.

**Compression input read 1 dB low.** model_linearity referred the output at the 1 dB point to the
small-signal gain. Fix: it is referred to the gain that has fallen 1 dB, as the records do.

**Planted cell fault moves the model.** The cross_coupled_double patch (cross-coupled output
inverters at twice the loads) turns the cell's differential output conductance from +0.83 uS to
-26.8 uS at tt, and the model's own image rejection falls from 36.08 to 27.83 dB at tt, from
35.36 to 17.55 dB at ss_cold and from 35.90 to 20.83 dB at ff_hot, which fails model_rejection
(faults check of `signoff run signoff/okefa.toml` on c65c0fb).

## Servo mode

**Replica f0 scattered up to 20% over the mismatch samples.** The tracking bench drove the channel
and the replica in one AC sweep, and the channel's 1 A AC input reached vreg and, once mismatch
unbalanced the replica's cells, its outputs. Fix: the channel's input is 1 uA in that sweep, and
the figures no longer change between 1 uA and 1 nA.

**Tracking that moved with the corner.** With half-width cross cells the replica sat +1.8 to
+3.5% from the channel at ss_cold and -1.7 to -0.7% at ff_hot, because the 0.875 um NMOS of a
half-width cell carries 0.49 of the full device's current at tt but 0.45 at ss_cold. Fix: one full
okefa_nauta for each cross direction; the input and termination cells stay half-width.

**Drive that lagged 1.5 degrees.** The distributed capacitance of long rppd resistors in the
drive's attenuator delayed it at 2 MHz. Fix: every resistance halved and the compensation
capacitors resized; the drive now leads by about 1 degree, which cancels the input cells' lag.

**Header drop tilting f0 over the codes.** A 240 um header dropped 2.3 mV at code 7, about 0.2% of
f0. Fix: 1200 um.

**Lossy integrator.** On a bare capacitor the detector's transconductors (gm/gds about 70 at
l 3u) lost most of the window's charge through their own output conductance, an offset of about
0.5 degrees. Fix: a virtual-ground integrator, an okefa_nauta cell with crossed 0.7 pF feedback
capacitors.

**Commutation switch with a dead zone.** A transmission gate at the cells' trip point measured
115 kOhm at ss_cold, and at tt its RC already lagged 0.38 degrees. Fix: each half of each
transconductor inverter is steered through its own device, which carries a forced current and
works as a cascode.

**Comparator that read the ripple.** The latch took the virtual ground's 25 to 50 mV ripple for
charge, and later, reading across the feedback capacitors through two pairs at different common
modes, weighed it unequally. Fix: both inputs pass capacitors clamped to one bias node in dump.

**Steering mismatch and gate delay.** A vgs mismatch of the steering devices steps the input drains
in time with the phases and is not chopped (sigma 0.10% of f0), and the phase gates delayed the
commutation about 200 ps (0.13%). Fix: larger steering devices (sigma 0.06%) and gates three times
wider.

**Fine DAC mirror and leakage.** The weak-inversion sinks ran 12% high because their drains sat at
other voltages than the diode's, and off lv switches leaking about 15 nA/um at ff_hot cut the
overlap of neighbouring coarse codes below zero. Fix: a replica switch sets the switch-gate
supply, off bits run into vdd, and an hv PMOS disconnects the sinks from the tap with fine_en low.

**Second analysis after d_cosim.** An AC run after the transient in one ngspice run restarted the
Icarus shim, which printed mismatched port counts (signoff reads them as errors) and left the
logic without ports. Fix: the servo benches are command benches that run the transient and then a
second deck of the same circuit, with the code that the transient found held by static sources.

**Timestep too small with the logic in the channel.** The Icarus shim can't roll back, so logic
events at analog time points that ngspice then rejected reached it out of order, and the runs
stopped at random times with a timestep too small (at 10.2, 15.5 and 39.5 us in three runs at
tt). Fix: the logic's inputs and outputs pass XSPICE flip-flops on clk's falling edge, so that
d_cosim sees events only on the clock's grid. Three more causes stopped runs at ss_cold: the
bridges' 1 ns edges with complementary phases switching together (fix: 3 ns edges on every
output), trapezoidal integration as the replica and the fine DAC started (fix: gear in the servo
transients) and the comparator's latch regeneration on nodes with no wiring load (fix: estimated
wire loads of 2 to 3 fF).

**A wrong decision at ff_hot.** With the first comparator the loop went up from code 192 at
ff_hot with -0.43 V across the integrator and locked the replica at 2.056 MHz (+2.8%). The latch
read the integrator's two sides through pairs whose gates sat far apart in common mode. Fix: the
comparator reads the integrator through clamped coupling capacitors.

**First decision taken before the fine DAC was up.** At ss_cold the DAC's follower loop took about
4 us to start, because its tail switch had a vdd gate, so the first window measured mid-scale with
no fine current and the search went down from 256 and ended there (replica at 1.933 MHz). Fix: the
tail switch's gate is level-shifted to vdd33.

**Tune logic testbench.** Three faults of the testbench itself were met. A 3 ns tune pulse is
never sampled, so the block rightly stays in trim mode, and the cut-search loop checked it too
early (it now waits 4 clk and accepts trim mode for an unsampled pulse). A decision at the park
edge was missed, because the park always comes within 3 clk of tune falling (the testbench now
learns the strobe's full length and treats a short strobe as a cut window with no decision
allowed). A redundant reset of the window counter in the park state hid a missing one elsewhere,
and was removed.

**Servo power of 0 mW.** In run V seven of the 16 samples of servo_power stopped at 0.12 us with
a timestep too small at vref, and the averages over the missing 2 to 4 us read 0, printed as
-0 mW. Fix: the bench decouples vref with 100 pF and runs gear, as the servo transients do, and a
transient that stops short of 4 us now fails the run.

**Logic not found from a clone with capitals in its path.** ngspice lower-cases the netlist, the
path in d_cosim's sim_args too, so in run V every servo transient ran with no logic (code 0, no
strobe) and d_cosim only warned. Fix: the compiled logic is linked into the run folder under a
lower-case name, and a d_cosim with no ports fails the run.

**Servo transients that still stop.** After every fix above, four of 16 mismatch samples of the
loop bench and six of the power bench stopped with a timestep too small (run U), at vref or with
no cause recorded. The power bench, which has no logic, showed the pattern. Over 58 stops in nine
failing samples and the variants below, every one came within 20 ns before an edge of p0/p4 or
p2/p6, the phases that hand the detector's steering pairs over, none nearer an edge of the odd
phases, which drive the replica alone. In sample 7, with the detector off or the replica's drive
off the run went through, and with the MOS devices at nominal (resistor and capacitor mismatch
kept) it went through too. Tighter or looser tolerances (reltol, vntol, abstol, trtol), KLU in
place of Sparse 1.3, backward Euler, rshunt, gmin and 2 fF on the steering nodes each moved the
stop or left it where it was, and 100 iterations a time point left every stop at the same time.
Steps of at most 4 ns in the power bench cleared the two samples tried, and two of 16 samples
still stopped in a later run. Not fixed at the root. What stands instead: the runner
(okefa/servo.py) runs a stopped transient again with half and then a quarter of the largest
step, gear throughout and the design unchanged, and prints the attempt that finished; the power
bench became a command bench of the same runner. A first ladder retried with trapezoidal
integration: power samples 8 and 9 then finished (5.527 and 5.488 mW), but loop sample 10 ended
at code 230 and a replica f0 of 1.979 MHz, against codes 236 and 234 with gear and steps of at
most 10 and 5 ns, so trapezoidal retries were dropped, and the loop bench's largest step is now
10 ns.

**Search too long for CI.** The whole-channel servo transient took about 10 CPU-minutes, most of
it in the 32 MHz clock's events and the phases' edges during the 40.3 us search. Fix: the blank
after a decision is two reference periods (the replica's pole settles in about 0.15 us), the first
blank after tune rises stays at four (2 us), and a window is two periods, where the comparator's
few millivolts of offset stand against about 145 mV a degree; the search takes 23.3 us. The
channel bench stops clk 1 us after tune falls, as the SoC may, since the analog core has no clk
pin and the logic's testbench shows no toggle in hold.

**Search with the tones on.** With windows of two periods, the whole-channel bench at tt and 85 C
ended at code 384 and a centre of 2.131 MHz (+6.5%), where the same bench had found code 334
(1.981 MHz) with four-period windows; from 256, code 384 is reached only if the second decision
went up, where the code had to come down. The acceptance
tones ran from time zero, so the search ran on a channel carrying 2 MHz tones, which reach the
replica through the shared vreg at the detector's own frequency. Fix: the bench raises the tones
as tune falls, as in use, where the SoC searches while the radio is idle; all nine runs then lay
from 1.997 to 2.017 MHz. The datasheet states the condition.

**CI far over its 30 minutes.** After the shorter search, the quiet-channel tones and clk stopped in
hold, run X (`.ci/run` of 0441904) took 77.5 minutes on 8 cores: about 9.5 minutes a run of the
whole-channel servo transient at nine conditions, 3 minutes a power sample, 2 minutes a loop run,
19 minutes a corner of the model's linearity bench, and 15.5 minutes of planted faults. Not fixed.

**CI far over its 30 minutes, second pass.** Each bench of run X was timed from its run folder:
474 CPU-minutes of spec rows on 8 cores, of which the acceptance transient over its 19 runs took
103, the whole-channel servo transient 87, the model's linearity bench 55, the loop bench 52, the
servo power bench 50 and the trim search about 56 s of every channel run. Changes, each checked by
one run at one corner against run X or the commit before:
- irr: 3 us to settle and the last 10 cycles, steps of at most 8 ns, the stop at 8.05 us. At tt
  the rejection moved by 0.007 dB and the wanted tone by 0.06%, at ss_cold by 0.008 dB.
- trim search: the code is set on the trim pins' sources with alter instead of alterparam and a
  reset, and the operating points go straight to gmin stepping, which every channel operating
  point had needed; the search took 36 s at tt against about 55 s. The same code and figures at
  tt. The search's stand-in decks now read the trim pins (tests/cases/trim_rlc.inc), with the same
  cases and expected codes.
- model linearity: 5 us to settle, steps of at most 8 ns, and the levels cut from 32 to 23, dense
  about the 1 dB points. ff_hot: 500.1 mVpp against 500.4, 6.6 minutes against 19.3.
- compression: steps of at most 8 ns gave tt the same to 0.0001 dB, but the planted fault
  sink_on_bias then stopped at tt with a timestep too small (3.01 us, node vref) in run Y, so the
  fault gave no value and was not counted as caught. Back to 4 ns, where it reads -14.6 dB of low-
  range loss at tt.
- servo power and tracking: the codes set with alter as in the trim search; tt the same to six
  digits. A largest step of 8 ns in the power transient stopped at 1.62 us with a timestep too
  small, so it stays at 4 ns.
- servo benches: the logic's blank after a decision is one reference period (below), and the
  whole-channel bench takes the last 10 cycles of its tones, which at four conditions of run X gave
  the rejection of the last 20 to 0.001 dB.
Not reached: run Y (`.ci/run` of dd73d4a) took 51.1 minutes on 8 cores, 41.5 of them for 309
CPU-minutes of spec rows and 9.5 for the planted faults; the machine ran slower that day, since
tune_alone, a bench left unchanged, took 13.2 CPU-minutes against 10.4 in run X. The servo
transients are half of it (whole channel 70, loop 45, servo power 42 CPU-minutes): every edge of
the replica's phases, 32 a microsecond while the search runs, costs ngspice about 15 steps, each a
full solution of the whole channel, and a trtol of 20 in place of 7 moved the loop's code at tt
from 238 to 266, so the steps are not loosened. Windows of one period would shorten the search
to about 15 us, but the detector's offset at tt went from -0.082% to -0.136% of f0 in tune_alone
with such a window (limit 0.25%), so the windows stay at two periods.

**Blank after a decision longer than it needed.** The blank counts SETTLE period starts from the
strobe's end, four clk cycles into a period, so with SETTLE 2 it lasted 1.375 us, where the
replica's pole settles in about 0.15 us and vreg, in the loop bench at tt, settled from a step of
137 mV to 0.16 mV in 0.2 us and 0.04 mV in 0.3 us. Fix: SETTLE 1, a blank of 0.875 us; the search
takes 19.24 us instead of 23.28. The logic's testbench passes and both logic faults are still
caught (2996 and 3015 failures). At tt the loop found code 240 and 2.0057 MHz (code 238 and
1.9975 MHz before), and the whole channel code 240 and 2.0103 MHz with 35.92 dB.

**Planted fault detector_phases_swapped not counted in run Y.** With the blank of one period, the
loop bench with the fault stopped at ss_cold with a timestep too small at every rung of the
retries (10, 5 and 2.5 ns, and 1.25 ns when tried), so the row gave no value there, though tt and
ff_hot failed it (2.038 and 2.056 MHz). Run by hand, the same deck finished with largest steps of
9 and 7 ns. Fix: the runner's first retry takes 0.7 of the largest step, then half and a quarter.
Run Z (`.ci/run` of df219d4) caught all ten faults and ended SIGNOFF PASS, in 57.2 minutes.

**The comparator's set-reset latch sat at its balance point in the power bench.** In servo_power at
tt, with strobe held low for 4 us, held and held_b went from 0 V and 1.2 V to 0.567 V and 0.566 V
at 2.73 us and stayed there, drawing 51 uA more from vdd. Nothing in the bench drives the latch
then. The cause is not found; a numerical one is possible, since a gear step of 4 ns across nodes
of a few femtofarads can let Newton settle on a latch's unstable point, but it was not checked. The
power figure held that current for part of its window, so it read about 0.04 mW high at tt. In use
the logic holds detector_en low, which clears the stage, until a search starts. Mended in the
bench: the detector's enable now rises at 20 ns from low (detector_clear in benches/lib/channel.inc),
so the stage starts cleared, as in use. At tt the supply current averaged over 0.5-1.5, 1-2, 2-3
and 3-4 us then agreed to 0.01% (one `signoff sim` run at tt of 4 us), and the power read 5.527 mW
against 5.565. Why the stage left a valid state when it started from the operating point is still
not known. The bench now averages two periods after 0.5 us, in a transient of 1.5 us: 71 s at tt
against 148 s, with the same 5.527 mW.

**XSPICE forces trtol to 1.** A deck with A devices runs with trtol 1 unless the control variable
xtrtol is set, which made the loop bench about 1.8 times slower. Fix: xtrtol 7, the default of the
other benches.

**CI far over its 30 minutes, third pass.** Where a servo transient's time goes, from ngspice's
rusage of the loop bench at tt (131 s): 115 s of it is loading the matrix, that is evaluating the
289 PSP transistors, 35305 times over 10184 time points, 2137 of them rejected. About 25 time points
go to each edge of the phases, 16 edge instants a microsecond, against 6 for 62.5 ns at the 10 ns
largest step. Every node's second difference over 5.0-5.25 us of a run saved whole put the
detector's switch drives (xtune.on0 to on6, edges of about 0.25 ns) first, 4.5 times the first
node outside them and their gates, and 24 times the first node outside the tune block.
Tried at tt on the loop bench, none kept:
- bridge edges of 6 ns: 9666 time points, 137 s; of 1 ns: 107 s, but the strobe and phase measures
  failed; RC-smoothed edges of 2 ns: 12388 time points, 141 s; 5 ns: the run ended early.
- largest step of 20 ns: 9920 time points, 144 s.
- trtol 14: 115 s, code 238 and 1.9975 MHz against 240 and 2.0057 (one fine step is 0.2% of f0);
  trtol 20: the first attempt stopped, the second ended at code 256 and 2.071 MHz, out of the row.
  The loop's decisions near balance move by a code or two with the steps, so no tolerance is
  loosened.
- a trim search that walks from the middle codes and stops when the error grows would take three
  or four operating points instead of eight, but the stand-in case with a low-pass code (best code
  2) would then end at code 5, so the search stays exhaustive.
Kept, each checked by one run at one corner:
- the blank after a decision is three quarters of a period (below), so the loop bench runs 18.9
  us instead of 23.5 and the whole-channel bench 26.45 us instead of 31.05.
- servo power: from a cleared detector, two periods after 0.5 us (above).
- the planted fault sink_on_bias is aimed at a new row on the TIA alone, tia_low_range_loss (gain
  loss of 250 uA peak against 25 uA in the low range, the figure tia_alone already printed: -0.30,
  -0.32 and -0.33 dB at tt, ss_cold and ff_hot; with the fault -9.1, -10.2 and -8.0 dB). A planted
  fault runs its row's bench at every corner one after another, and the compression bench, four
  transients a corner, had made that fault 13.8 of run Z's minutes; tia_alone takes about 10 s.
  compression_low still runs in the spec rows.
Not reached: run P (`.ci/run` of 9d20b3c, SIGNOFF PASS on both configurations) took 50.2
minutes on 8 cores, 43.7 of them for the spec rows and 6.0 for the planted faults, against 56.5
minutes for the `.ci/run` of ec10609. The faults' share fell from 13.8 to 6.0 minutes; the spec
rows took longer than in run Z, since their runs were slower throughout (the acceptance transient
39 CPU-minutes against 34 in run Y, compression 17 against 10, on benches unchanged but for the
detector enable's breakpoint at 20 ns), and the whole-channel servo transient took 74 CPU-minutes
for its 26.45 us against 70 for 31.05 us in run Y. The benches started in the order of the first rows that use them, so the three tune_alone
corners, whose rows come last, ran alone for the last six minutes. The servo transients, whose
steps are set by the phases' edges and whose time by the number of transistors, stay near half of
the spec rows' CPU time, and no change that keeps the rows' meaning was found to halve them; the
time stands in signoff/pending. Since then the project's rows of the longest benches come first
in signoff/okefa.toml: run Q (`.ci/run` of bf267d8) spent 43.5 minutes on 343 CPU-minutes of spec
rows, within a minute of an even spread over 8 cores, and 50.6 minutes in all.

**Blank after a decision longer than the replica and vreg need.** With SETTLE 1 the blank lasted
0.875 us, against about 0.15 us for the replica's pole and 0.3 us for vreg to settle to 0.04 mV
after a coarse step of 137 mV (one fine step is 1.19 mV). Fix: SETTLE 0, a blank of 0.375 us from
the strobe's end to the next period start; the search takes 15.25 us from tune rising. The logic's
testbench now checks that a window starts at least SETTLE periods and 12 clk cycles after the code
moved, and passes; both logic faults are still caught (2724 and 4398 failures). In one `signoff
sim` run at tt the loop found code 238 and 1.9975 MHz, and the whole channel code 238, a centre of
2.0021 MHz and 35.97 dB of rejection (at -40 C code 152, 1.9993 MHz; at 85 C code 342, 2.0050
MHz). Tune now falls at 17.9 us in both servo benches, after the ninth decision and before a tenth
window could start.

## Datasheet

**A trim code said to hold over temperature.** The datasheet said that the centre after trim lay
from 1.947 to 2.085 MHz over the corners and from -40 to 85 C, so that a code chosen once at test
held over temperature. The figures at -40 C and 85 C come from centre_frequency_temperature, which
runs the trim search again at each temperature. On e678f4f a code chosen at 27 C and held gave
2.382 to 2.397 MHz at -40 C and 1.625 to 1.747 MHz at 85 C, over tt, ss with wcs passives and ff
with bcs passives at both ends of the supply ranges (not rerun). That is the drift at a held code
that the servo section gives. Fix: the datasheet says that the code is chosen again at each
temperature, and that in trim mode the code must be chosen again once the die's temperature has
moved, or servo mode used. The rows at -40 C and 85 C are marked in the datasheet and the README.

**Two-tone and blocker figures from before the TIA change.** The datasheet gave the model's
intercept (376 to 411 uA peak), the wanted tone's loss beside a blocker 30 dB stronger, and the
model's agreement with the transistors' intercept, all from the records of run R. Run R was made
before bf267d8 doubled Rf and left one input cell a branch, so that the input cells now see twice
the swing for the same input current. On e678f4f the transistor channel's intercept, from two
complex tones at +7 and +12 MHz of 5 and 10 uA peak, was 216 to 217 uA at tt and 231 to 233 uA at
ff_hot, 4.8 dB below the datasheet's 376, against 399 uA at tt on eaa4ff0; the wanted tone lost
0.12 to 0.19 dB at tt and 0.33 to 0.54 dB at ff_hot beside a blocker (not rerun). Fix: the rows,
the agreement sentence and the two-tone plot are withdrawn from the datasheet, and the records have
not been run on the present design.

## Checks made on the way

rppd makes noise in .noise: a 2.62 kOhm rppd (w = 2 um, l = 20 um) into an open circuit gave
6.5895 nV/rtHz at 27 C against 6.5895 nV/rtHz for 4kTR (a throwaway deck run once through
`signoff sim` at tt).
