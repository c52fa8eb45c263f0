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

## Regulator and bias

**31 nA per bias output with en low at ff_hot.** The lv mirror conducts below threshold at 85 C.
Fix: the cascode gates sit on en, which cuts it to 12 pA.

**Every code sits 9 to 12 mV low.** The 1 MOhm pull-up on the pass gate draws about 1 uA through the
amplifier, which offsets the tap by about -8 mV. Not fixed, because it is on the safe side of the
1.5 V rating at code 7 (1.448 V).

## Benches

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
0.893 um NMOS widths are drawn as 0.86 and 0.89 um, and the cross-coupled NMOS are 3.5% wider than
the loads in place of 4.1%. Not changed, because the cell sizes are fixed and LVS holds them within
1%. The extracted section, which the channel benches simulate, has the drawn widths.

## Checks made on the way

rppd makes noise in .noise: a 2.62 kOhm rppd (w = 2 um, l = 20 um) into an open circuit gave
6.5895 nV/rtHz at 27 C against 6.5895 nV/rtHz for 4kTR (a throwaway deck run once through
`signoff sim` at tt).
