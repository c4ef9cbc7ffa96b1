==============================================================================
CTBPSD design review
==============================================================================

1 Result
========

The architecture was reviewed before any design work by reviewers who had no
part in it and saw only the requirements and the architecture. Their findings
were fixed in the architecture, and each is kept below with the test or run
that covers it. A second review of the architecture added three cases (R1 to
R3), and a third reading of the changed architecture five more (R4 to R8).
A fourth reading, after the first drawn cut had run, added R9 to R20. R12
and R20, on the run time of the extracted modulator, are kept below. R9 to
R11 and R13 to R19 (the DAC pulses' edges and the tuner's two modes) are not
built yet, so they have no row here.
Each was checked by the shortest simulation that could show it, or by
recomputing its numbers. Where the covering part is not built
yet, the table says so, and the item stands in ``signoff/pending``.

The findings are listed below by tag.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 27 27

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The fs/4 mixer was real, so the two bins were conjugates, n_A always
       equalled n_B and the code stayed about 20 steps off.
     - serious
     - Quadrature mixing (I from 1, 0, -1, 0 and Q from 0, -1, 0, 1) with four
       correlation sums in ``notch_tuner``.
     - Tuner testbench cases ``tone_at_a_steps_up``,
       ``then_tone_at_b_steps_down``, ``tone_at_b_steps_down``,
       ``then_tone_at_a_steps_up``, ``first_step_from_above`` and
       ``first_step_from_below`` (``make test``). model.code_error_steps comes
       with the model.
   * - DR2
     - With C0 = 0.78 C_nom the array ran out of range at slow and 85 C, and a
       +10% start at slow and -40 C had no code.
     - serious
     - C0 + C_p = 0.70 C_nom and C_u = 0.0051 C_nom.
     - trim prints the best code at every corner and both temperature ends and
       gives no centre figure at code 0 or 127. The model's reached start
       detunings come with the model.
   * - DR3
     - Doubling M at every reversal gave the settling time a tail that crossed
       2^18 clocks for about 5% of starts.
     - serious
     - M doubles on a reversal and halves after two steps one way, from 1 to
       32, and the dead band is relative (4 abs(n_A - n_B) against n_A + n_B).
     - Tuner testbench case ``settles_after_wrong_first_step``.
       model.settle_clocks and the 32-seed record come with the model.
   * - DR4
     - A fixed rppd lead cancels the opamp lag at one corner only, so Q ends
       near -52 and +64 over corners.
     - serious
     - The lead is R_on C of the array switches, scaled with each bit, so that
       it follows mobility as the opamp's gm does. R_on alone rose faster with
       temperature than the lag, so a fixed rppd in series now carries about
       60% of the lead.
     - trim prints Q with its sign, and the project's own row resonator_q holds
       abs(Q) to 150 or more at every corner and both temperature ends.
   * - DR5
     - Fixed summing-node sinks let V_x drift from 0.10 to 0.30 V and left a
       second stable state with every output at vdd.
     - serious
     - A servo per integrator senses the summing-node pair and sets its sinks
       to hold V_x at 0.2 V, with three times the nominal current in range.
     - bias_loop.pm_deg and startup.settle_us at every corner and both
       temperature ends.
   * - DR6
     - A configuration of kind models runs no DRC, LVS or extraction, so a
       layout fault had nothing to fail.
     - serious
     - Every drawn cell gets a configuration of kind analog.
     - ``signoff/opamp.toml``, ``cap_array.toml``, ``servo.toml``,
       ``resonator.toml``, ``comparator.toml``, ``clocking.toml`` and
       ``dac.toml``, each with DRC, LVS and one row, run in CI. The planted
       short unit of bit 0 fails the lvs of ``cap_array.toml``.
   * - DR7
     - The SNDR budget left out the notch floor of a finite Q and allowed the
       code 1.5 steps from 4 MHz, about 47 dB in all.
     - serious
     - Budget rebuilt on Q of 150 and a settled notch within 0.75 step. The
       tuner's dead band (a quarter of n_A + n_B) stops the code within about
       0.75 step of 4 MHz.
     - model.sndr_db comes with the model.
   * - DR8
     - The DAC weights read in the reference's sign convention gave NTF poles
       at abs(z) = 1.41.
     - minor
     - The polarity is stated physically: the RZ current opposes the last
       decision and the HRZ current follows it.
     - modulator.tone_dbfs and modulator.headroom_mv at every corner.
   * - DR9
     - The runs that the lock asks for were never totalled.
     - minor
     - One trim session with alterparam, and a measured limit for the
       modulator bench.
     - The CI wall time in the README.
   * - DR10
     - Taking the opamp pull on f0 from the loop UGB errs by 0.7% of f0.
     - minor
     - The model takes the open-loop ft and the lead from block simulations.
     - model.fcode_error_pct comes with the model.
   * - DR11
     - A start code below 0 wraps in 7 bits.
     - minor
     - The model bench starts only where a 10% start exists, and the tuner's
       code saturates at 0 and 127.
     - Tuner testbench cases ``holds_at_0`` and ``holds_at_127``. The model
       bench's printed start detunings come with the model.
   * - R1
     - With a quiet input the bitstream falls into a pattern with no energy at
       f_A or f_B, so n_A = n_B = 0 and the code never leaves a 10% detuning.
       Reproduced on the tuner's stand-in loop, also with the -6 dBFS tone
       from the low start (locked at code 68).
     - serious
     - ``notch_tuner`` drives a seeded LFSR dither and its enable into the
       comparator, which shifts the threshold by a current into its input
       nodes. A block with n_A + n_B below 2^14 is left out of its group and
       turns the dither on for four blocks.
     - Tuner testbench cases ``settles_from_below``,
       ``settles_from_above_quiet_input``, ``settles_from_below_quiet_input``,
       ``below_floor_takes_no_step``, ``dither_on_below_floor``,
       ``dither_off_above_floor`` and ``dither_off_once_settled_with_tone``
       (``make test``). The model's tuning rows with no input come with the
       model.
   * - R2
     - With C0 outside the switched share, the R_on C lead covers only part of
       the capacitance and abs(Q) falls to about 40 at slow and 85 C.
     - serious
     - C0 sits behind always-on NMOS switches scaled to the same R_on C as
       the bits (already in the first circuit).
     - The resonator_q row (trim.q_abs) at every corner and both temperature
       ends. The model's Q against trim's comes with the model, and stands in
       ``signoff/pending``.
   * - R3
     - A row that binds on the extracted layout can pass on the schematic when
       its drawn cell's layout key is missing from the models configuration.
     - serious
     - Every drawn cell has its layout key in ``signoff/ctbpsd.toml``, so the
       locked rows simulate its extraction. Each drawn cell also has a
       configuration of kind analog with DRC, LVS and one row.
     - The layout keys of ``signoff/ctbpsd.toml``, the view column of the
       README's results, and ``signoff run`` of every configuration in CI.
   * - R4
     - A dither step of 0.6 of the pattern's amplitude (0.35 of R I_u/2) is
       smaller than the locked loop's abs(y) at the decisions, so it flips no
       decision and the lock holds.
     - serious
     - The largest locked abs(y) on the stand-in loop is 0.58 of R I_u/2 (no
       input, from the high start). The step is at least 1.3 times that,
       0.76 of R I_u/2, which is 91 mV at v1 single-ended.
     - The dither_step row (dither_step.dither_step_mv, at least 91 mV at
       every corner and both temperature ends) and the stand-in cases of R1.
   * - R5
     - A dither bit launched on the rising edge switches its current inside
       the comparator's integration window.
     - moderate
     - The dither and its enable are retimed on the falling edge by kit flops
       on the inverted clock in ``clocking``.
     - The dither_step bench, whose dither bit toggles every clock through
       those flops.
   * - R6
     - Q compared as a ratio fails a correct design near full compensation,
       where 1/Q is small and changes sign.
     - serious
     - The model's Q is compared with trim's as excess phase,
       abs(1/Q_model - 1/Q_trim) at most 0.002, with abs(Q_model) at least 150.
     - Comes with the model. Listed in ``signoff/pending``.
   * - R7
     - One short unit among the 64 of bit 6 moves the merged device by 0.3%,
       inside the 1% that LVS allows.
     - minor
     - The planted layout fault shortens the single unit of bit 0.
     - The fault of the cap_array configuration, caught by its lvs.
   * - R8
     - The modulator bench is about 450 MOS, not 250, so a limit set from the
       plan's count could time out once extracted.
     - minor
     - The bench's limit is set from a measured run on the extracted
       netlists.
     - The modulator bench's ``minutes`` in ``signoff/ctbpsd.toml`` and the CI
       wall time in the README.
   * - R12
     - The five extracted modulator runs took about 45 minutes each and set
       CI's wall time. 87% of a run was PSP evaluation of 1,338 MOS, where the
       schematics hold about 450, because every array unit and DAC finger is
       its own device in Magic's extraction.
     - serious for CI
     - The resonator, DAC and comparator are simulated from ``make
       extracted``, Magic's extraction with parallel MOS merged into one
       device with m (647 MOS in all), and the lock lists the modulator's rows
       first, so their runs start first.
     - Runs at tt on both netlists (design note "The modulator bench timed out
       on the extracted cells"): the same figures, 12.2 minutes a run against
       25.9. The CI wall time in the README.
   * - R20
     - The unmerged run took 1.64 times its profile's scaling under CI's
       load, so a merged run could still take about 25 minutes there.
     - minor
     - The bench's limit is set from the slowest merged run alone times that
       load, with margin: 60 minutes, from a run at tt of 23.8 minutes alone
       on the slowest machine seen (design note "The modulator runs timed out
       on a slower machine").
     - The modulator benches' ``minutes`` in ``signoff/ctbpsd.toml`` and
       ``signoff/reset_code.toml``, and the CI wall time in the README.
