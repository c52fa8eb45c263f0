Design review of the architecture
=================================

The architecture was broken against the requirements before design work started, and read again later for
cases that the first reading missed. Each row gives the failing case, its severity, the fix taken
(or why there is none) and the bench or test that covers it. Figures marked "linear model" come from
a six-node model of the ladder with ideal transconductors.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Quarter-size output inverters give the inductor node 600 uS of common-mode load against
       800 uS of drive from the other branch, so the I and Q ladders latch apart (lowest eigenvalue
       of the common-mode matrix -1.65 input gm, linear model).
     - serious
     - Output inverters of half the input ones in every cell (lowest eigenvalue +1.19), with the
       power budget redone for G = 90 uS and class-AB TIA outputs.
     - filter_cm bench (kick at each node), startup cm_error_mv, irr mismatch samples
   * - 2
     - Series trim segments shorted near ground gave hyperbolic codes (six within 83 mV, a last
       step of 200 mV) and a top switch with 0.18 V of drive at ss_cold.
     - serious
     - Conductance trim with binary legs from the tap to ground, each switched at its ground end,
       for equal steps of about 45 mV.
     - regulator_codes bench (every code printed, step spread), centre_frequency at every corner
   * - 3
     - The noise referral read 3 dB low, because each input reaches the I output with half of Z.
     - serious
     - The figure is sqrt(2) times the I output noise over abs(Z(+2 MHz)).
     - test_noise_referral_of_known_input_noise, noise_high
   * - 4
     - With the tap at 0 V at enable the pass gate slews fully on and vreg peaks near 2.5 V at
       ss_cold and code 7.
     - serious
     - Miller capacitor from vreg to the pass gate sets the start-up slope.
     - startup vreg_peak_v at every corner
   * - 5
     - Cells of 30 dB gain lose 2.2 dB in band and 2 dB of selectivity (linear model).
     - serious
     - Cell DC gain of at least 34 dB at every corner (40 dB target at tt), Rf chosen with the
       filter loss included.
     - nauta_cell gain_db row, transimpedance_high
   * - 6
     - With vcm at 0.8 V the TIA input pair falls into triode at ss_cold.
     - serious
     - Cell n to p ratio puts vcm near 0.45 vreg.
     - tia_loop, ac and noise at ss_cold
   * - 7
     - Minimum-width cells (4.5% gm mismatch) miss the 26 dB mismatch row with a probability of
       0.14 to 0.28.
     - serious
     - At most 2% gm mismatch per unit cell at node 3, a leak budget of -38 dB, and node 3 as the
       drawn section.
     - image_rejection_mismatch (16 samples), nauta_cell mismatch run
   * - 8
     - A parallel resistor of Rf/10 with 30 MHz of bandwidth gives a range step of 21.06 dB.
     - serious
     - Rf/9 through a switch 9 times as wide as the series one, and more than 50 MHz of
       gain-bandwidth at ss_cold.
     - range_step at every corner
   * - 9
     - The image gain was written as (V_I + j V_Q)/2, which is the mirror term.
     - minor
     - Z(-f) = conj(V_I - j V_Q)/2.
     - test_image_gain_of_a_known_mirror
   * - 10
     - A CMFB acting through the input pair leaves the TIA outputs at 0 V while vcm rises from 0 V.
     - minor
     - The CMFB pulls the first-stage outputs into range on its own.
     - startup tia_cm_error_mv in both ranges
   * - 11
     - The regulator margin was judged at the trimmed code only, while the load moves from 0.7 to
       2 mA over the codes.
     - minor
     - regulator_loop prints the margin at all eight codes.
     - regulator_phase_margin
   * - 12
     - The TIA common-mode margin was printed once per TIA, while its load differs between ranges.
     - minor
     - tia_loop prints it per TIA and range.
     - tia_cm_phase_margin
   * - 13
     - An hv NMOS diode puts ibias near 1.0 V at ss_cold, out of reach of a core-rail source.
     - minor
     - lv NMOS diode with an hv cascode.
     - ibias pin voltage printed by the bias bench at ss_cold
   * - 14
     - The cell current was added up wrong (33 uA, not 31 uA).
     - minor
     - Power budget redone with half-size outputs, 5.1 mW in all.
     - power
   * - 15
     - Low-range noise of about 50 pA/rtHz against the 40 pA/rtHz stretch row.
     - minor
     - None, because the stretch row gates nothing. Its figure is printed.
     - noise_low (stretch)
   * - 16
     - Trim steps of 50 mV are 11 to 14% of gm, not 8%.
     - minor
     - None beyond row 2. The nearest code holds the centre within about 7%.
     - centre_frequency
   * - 17
     - The two-tone acceptance run sums to I = 2 cos(wt) and Q = 0, so the Q path carries no signal
       and an image converted ahead of the filter (TIA or input-cell gain error) is never seen.
     - serious
     - The irr bench also runs the image tone alone and prints image_conversion_db, the wanted
       bin over what the image puts in it, held to 30 dB at every corner and 26 dB over the
       mismatch samples.
     - irr image_conversion_db rows
   * - 18
     - A latched TIA passes both start-up rows, because the filter passes only a small share of a
       TIA common-mode shift to node 3.
     - serious
     - The startup bench checks each TIA output common mode against vcm in both ranges.
     - startup tia_cm_error_mv rows
   * - 19
     - vreg_peak_v is taken at the trimmed code only, while enabling at code 7 is allowed and code 7
       sat at exactly 1.5 V.
     - serious
     - Code 7 set to about 1.46 V, and the startup bench also enables at code 7.
     - startup vreg_peak_code7_v row
   * - 20
     - The always-on gate in series with Rf has its channel at vcm, so at ss, -40 C and 1.08 V the
       NMOS has little drive and the PMOS sits at threshold. The channel reads 88.4 dBOhm at ss_cold
       against 80.3 at tt and 78.1 at ff_hot, and the high-range noise is 8.81 pA/rtHz at ff_hot.
     - serious
     - No switch in the high-range path. The low range adds Rf/9 through an sg13_hv NMOS whose gate
       a level shifter drives to vdd33 (11 to 26 Ohm over the corners and crossings, 2 to 4% of
       Rf/9).
     - transimpedance_high_corners (78 to 82 dBOhm at every corner), range_step, noise_high
   * - 21
     - At a fixed supply the cell G falls 1.5 times from -40 to 85 C, while the eight codes span
       1.145 to 1.448 V. ff at -40 C centres at 2.51 MHz at code 0, and ss at 85 C at 1.62 MHz at
       code 7 and would need more than the 1.5 V rating.
     - serious
     - Cells at a lower overdrive (input inverters 1.75u and 8u, l 3u), and an offset current of
       vref over an rppd resistor into the divider tap, so that the codes run from 0.94 V to
       1.42 V in steps of 69 mV and follow no resistor corner.
     - centre_frequency_temperature and ac_rejection_temperature at -40 and 85 C at every corner,
       crossings with swapped passives (make crossings)
   * - 22
     - 5.79 to 5.97 mW over 16 mismatch samples at tt against 6 mW, because the cells ran at a
       gm/Id of 10.6 per volt.
     - serious
     - The lower-overdrive cells run at 13 per volt and draw 36.7 uA instead of 45.9 uA.
     - power_mismatch (16 samples, at most 5.7 mW)
   * - 23
     - The Nauta cell bench printed vreg_unit_g_v = 0 and gain_db = 0 where no supply in its sweep
       gave the unit G.
     - minor
     - The search runs from 0.70 V, and a search that finds nothing prints no figure and exits
       with code 1, which voids the run.
     - cell_gain (a void run fails the row), crossings
   * - 24
     - At enable, vreg dips to -0.22 V at tt, -0.29 V at ss_cold and -0.12 V at ff_hot for about
       0.2 us, because the 3.75 pF Miller capacitor couples the pass gate's fall from 3.3 V to
       2.77 V into vreg before the pass device conducts (startup bench, trimmed code; vreg and
       the gate read from a rerun of its deck at tt).
     - minor
     - A copy of the regulator's tail device from vdd33 to vreg on the tail bias (xkeeper), which
       feeds vreg the tail current while vreg sits near 0 V and turns off once vreg rises above
       the tail bias.
     - vreg_low and vreg_low_code7 (at least -50 mV at every corner), startup.png of the datasheet
   * - 25
     - The low range, which exists for strong signals, compresses at 170 to 172 mVpp at every
       corner on the model, because the TIA's class-AB sink is a mirror of the opposite side's
       output current and its DC transfer folds at an input of 78 uA. The low range takes only
       about 11 dB more input than the high range, not 20. No row ran the transistor channel at a
       large signal.
     - serious
     - A floating class-AB pair on each TIA output whose peak current is not tied to its
       quiescent current (49 uA idle at tt, 250 uA peak each way in tia_alone), and a compression
       bench on the transistor channel.
     - compression_high and compression_low (gain loss within 1 dB at 400 mVpp out, every corner),
       output_compression on the model, tia_low_range_loss (the TIA alone, 250 uA peak against 25
       uA in the low range, within 1 dB at every corner), which the planted fault sink_on_bias fails
   * - 26
     - The model's third-order product at 16 uA per tone is 4.6 dB below the transistors' at tt,
       so the datasheet's intercept is about 2.3 dB optimistic. The cell's shape came from one
       coarse fit over the whole surface, its supply current did not move with the signal while
       the transistor cells ripple vreg, and the model TIA was linear.
     - minor
     - Cubic terms fitted about the origin and higher ones out to 0.6 V, even-order supply current
       in the model cell, third-order terms in the model TIA fitted to a two-tone through the
       mixer's resistance.
     - records cross-check at 8 and 16 uA per tone at tt (make records, outside CI)
   * - 27
     - noise_high held its 8 pA/rtHz with 5% margin at ff_hot (7.61) and, in a review at the low
       core supply with a fast, hot die, with less than 3%; the crossings did not run the noise
       bench, and no figure said which block to spend power on. Failing case: the noise bench at
       ff_hot, 7.61 pA/rtHz against the 7.2 of a designer's margin.
     - serious
     - The noise bench prints each block's share at 2 MHz; the filter gave 78% at ff_hot and the
       servo power row left no room to enlarge it, so the TIA's Rf is twice as long with one filter
       input cell a branch, and its first stage runs at twice its current with Miller capacitors of
       twice the area (doc/failures.md).
     - noise_high_margin (at most 7.2 pA/rtHz at every corner), noise_high at every crossing in
       doc/crossings.md (make crossings, outside CI)
   * - 28
     - The low range's noise floor, 51.2 and 65.9 pA/rtHz at tt and ff_hot against the stretch
       row's 40, is the filter's output noise over a tenth of the transimpedance: the filter gives
       about 93% of it.
     - minor (stretch row)
     - Analysis in the datasheet's noise section: the filter would need 1.6 to 2.8 times its
       current and capacitance, about 6 mW more at ff_hot against a power row of 6 mW. Not mended;
       the three recorded attempts are not made yet.
     - noise_low (stretch, printed as missed), the noise bench's shares
   * - 29
     - Supplies rising in 1 us with en low lift vreg to 1.82 V at tt, as the pass gate's pull-up
       lags. No sequence was given.
     - serious
     - en low until both supplies settle, each rising over 10 us.
     - power_up_vreg_peak, power_up_vreg_low

Servo mode
----------

The plan of the replica tuning loop was read against the trimmed channel's netlists and recorded
runs before the loop was built, and its faults fixed in the plan (Okefa design review, "Review of
the servo-mode plan" and "Review of the hold, the drawn channel and the narrow mode"). The rows keep
that review's numbers. Each row names the figure that covers it; the figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - A replica copied from the section carries the ADC's 1 pF per side, which nodes 1 and L of
       the filter do not, and sits 4 to 6% below the channel's centre at the same code (tt code 4:
       2.185 against 2.082 MHz), so a loop that locks it leaves the filter near 2.1 MHz.
     - serious
     - A replica of its own without the ADC load, half-width input and termination cells, one
       full cell for each cross direction and four capacitor units a node, sized so that its f0
       equals the channel's centre at the same vreg.
     - servo_tracking and servo_tracking_mismatch (channel centre over replica f0 within 1.5% at
       all eight coarse codes, every corner and 16 samples)
   * - 22
     - An analog hold on an integrator capacitor drifts: 47 pA of leakage on 50 pF moves vreg
       0.29 V/s, out of the 10% row within a second, and a reset that passes through a clock that
       may stop leaves stale state.
     - serious
     - A digital hold: the detector's sign drives a search and then an up/down register in the
       logic, which sets the three coarse legs and a fine current DAC; trim mode leaves the
       register unused and the DAC off; en low clears the register asynchronously.
     - every trim-mode row with the servo blocks present and off; tune_logic (clear by en and
       freeze cases); planted fault no_clear_by_en
   * - 23
     - Nothing bounds vreg in servo mode: a symmetric V-to-I from code 4 reaches 1.53 V, and a
       start from codes 5 to 7 reaches 1.6 to 1.73 V, past the lv rating.
     - serious
     - The code sets vreg, the fine DAC spans about 37 mV either side of its coarse leg, and every
       search starts from mid-scale.
     - servo_vreg_peak (at most 1.5 V at every corner, crossings), tune_vreg_top (code 511)
   * - 24
     - A full-size replica and two full detector cells add about 1.25 mW, and the servo raises
       the filter's vreg a few percent, so tt reaches about 6.05 mW.
     - serious
     - Half-width replica cells where the tracking allows, small detector transconductors on the
       replica's switched supply, replica and detector off in hold.
     - servo_power (at most 6 mW over 16 samples at tt), power and power_mismatch in trim mode,
       tune_hold_power
   * - 25
     - Whole-channel servo transients at about 1.4 CPU-seconds per microsecond over corners,
       temperatures and samples add 20 to 30 minutes to CI.
     - serious
     - Tracking in AC over the samples, the loop on a small bench of its own, one whole-channel
       servo transient at each corner and temperature, no drift transient because the hold is
       digital; a search of 15.25 us, clk stopped in hold in the channel bench, ten cycles of
       tones; planted faults aimed at short benches. Not met: CI took 50.2 minutes on 8 cores in
       run P (51.1 and 57.2 in runs Y and Z, 77.5 in run X; README).
     - CI time (README), ci:minutes in signoff/pending
   * - 26
     - A search that tune cuts after its first trial at ff_hot leaves a trial code, vreg near
       1.18 V against 1.09 V needed, and the centre 18% high for the whole hold.
     - serious
     - The clock of the divider, window counter and strobe is gated by tune's synchronised level
       or a step in progress; a cut step is parked with no decision; the regulator and DAC read
       only the decided code; a cut search restarts from mid-scale; every tune-high resets the
       divider and window, dumps the integrator and blanks 2 us.
     - tune_logic (tune falling in every clk cycle of a step, one-window pulses),
       tune_hold_toggles, planted fault dac_from_trial
   * - 27
     - The centre budget counted the hold as zero and the code step at a quarter of its size, and
       a fine DAC fed from a bench current leaves gaps between coarse codes at a -10% resistor
       corner.
     - serious
     - A 6-bit fine DAC of about 1.15 mV whose unit current is vref across an rppd resistor; the
       drift per kelvin at a frozen code is printed and the datasheet gives the re-track rule.
     - servo_centre at every corner and at -40 and 85 C, tune_fine_overlap (at the corners in
       CI; over 16 samples once outside CI, see README), tune_fine_step,
       centre_drift_pct_per_k of servo_tracking
