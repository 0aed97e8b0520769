Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand arithmetic. A second
reading of the plan and the specification added four cases later. Each case below failed the plan
as it stood. The table keeps the failing case, how much it mattered, what was changed, and the
test or run that now covers it. Figures quoted here come from the runs named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 24 8 34 34

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A binary trim of the degeneration alone cannot reach ±20 % of gm in steps under 3 %:
       the pair's own 2/gm stays fixed, so the lowest step comes out at 3.4 to 3.6 %.
     - Blocks the trim rows
     - The bias reference carries a copy of the trimmed degeneration, so 2/gm of every pair
       follows the code. Range and steps are taken against the mean of codes 0111 and 1000, and
       the bench also prints the step against the lower code of each pair.
     - ``trim`` bench: ``low_pct``, ``high_pct``, ``step_pct`` at every corner,
       ``step_local_pct`` printed
   * - Long rppd trim legs put their capacitance on the pair's source nodes and give each unit
       phase lead, worth about 1 dB of loss per degree.
     - Blocks loss, 12 MHz and model rows
     - The two low bits are series segments at the centre of the degeneration, where the
       differential swing is near zero. Only bits 2 and 3 are parallel legs (about 150 and
       300 kohm), each split 1/6, 2/3, 1/6 with its switches between the pieces, so an open leg
       leaves a sixth on each source whose capacitance matches a closed leg's lead. The drawn
       legs' wiring leads every unit a further 0.4 to 0.6 deg, which a 10 kohm rppd into each gate
       cancels (Design failures, Split trim legs on the drawn unit). The spread of unit phase over
       the codes is printed.
     - ``trim`` bench: ``phase_spread_deg``; ``ac`` bench: ``loss_db`` and ``loss_trim_db``
   * - The loss budget counted output conductance on node L only; nodes 1 and 2 add as much,
       and more at 125 C.
     - Blocks the loss row at slow
     - The unit is folded: its pair drives PMOS cascodes, and each output has a cascoded sink
       (see the second table, output conductance).
     - ``ac`` bench: ``loss_db`` at every corner; ``trim`` bench: ``go_us``, ``gm_go``
   * - The 12 MHz budget ignored where the trimmed peak sits and the loss at the peak.
     - Blocks the 12 MHz row at fast
     - The ac bench prints the loss at the held code beside ``atten12_db``.
     - ``ac`` bench: ``atten12_db``, ``loss_trim_db`` at every corner
   * - Trimming each mismatch sample with its own draw is not holding the slow corner's code,
       and it costs 17 AC runs a sample.
     - Blocks the mismatch row as written
     - Every sample searches on the nominal slow models (the header's mismatch sections swapped
       for the plain ones) at 27 C and 1.2 V and holds that code.
     - ``ac`` bench, ``mismatch_yield`` row, 40 samples at slow_cold
   * - A vcm that only tracks Vgs starves the tails at 125 C, where constant-gm current is
       highest.
     - Costs THD and loss margin at slow
     - Headroom was set with each device's Vdsat at its own temperature. The tails now run at the
       pair's current density (Vdsat 0.10 to 0.16 V), and vcm is one Vgs plus a drop set by the
       core's gm R, through two copies of the trimmed reference so it does not move with the code.
     - ``ac`` and ``square`` benches at slow and slow_cold
   * - Unit HD3 of -50 dBc does not hold at -40 C with the planned current.
     - Costs stretch margin
     - Budget of -47 dBc a unit and -40 dBc overall, with no extra current.
     - ``square`` bench: ``thd_dbc`` at every corner, stretch row ``thd_stretch``
   * - AC benches with one carrier high and one low put 118 mV of differential DC on x.
     - Minor
     - The ac bench drives both buffer outputs at vddd/2, their mean in service, through the
       buffers' output resistance, so x carries no differential DC (see also the vcm row below).
     - ``ac`` bench set-up
   * - C2 is floating, so the 1 pF a side load counts as half its value; subtracting all of it
       leaves C2 6.7 % short.
     - Minor
     - C2 is reduced by half the per-side load, and all three ladder capacitors were then set
       from the simulated peak.
     - ``ac`` bench: ``peak_mhz``
   * - A bias that never starts passes the start-up row, because the settled current of a dead
       core is its own final value.
     - Blocks a real start-up check
     - The bench solves a second copy of the bias on a steady supply for the live point, checks
       that current against a fixed window (5 to 80 uA), and reads 1000 us if the ramped copy
       does not reach it within 2 %.
     - ``startup`` bench, ``bias_startup`` row at both ramps and every corner
   * - The start-up bench held the bias alone. Under the filter's unit gates it took 10.17 us at
       slow_cold.
     - Blocks the start-up row
     - The bench loads the filter, and start-up devices charge vbp, vbn and vbpc.
     - ``startup``: ``bias_startup``, ``bias_startup_held``
   * - No run puts the extracted gyrator into the filter, so the peak row can pass on
       schematics.
     - Blocks the peak row as specified
     - The gyrator is drawn by ``layout/gyrator.py``. ``signoff/gyrator.toml`` checks its DRC,
       LVS and extraction and runs the ac bench with it, and ``signoff/almpi.toml`` simulates
       the extracted gyrator in every row.
     - ``gyrator`` configuration, ``peak_trimmed_extracted``
   * - AC benches with both carriers high push current into vcm, so a vcm that sources poorly
       passes in AC and sags in service.
     - Hides a headroom fault
     - The ac bench drives the attenuator at vddd/2, as in service. Both the ac and the square
       bench print ``vcm_shift_mv`` (loaded against unloaded vcm), and a row of the project's own
       holds it within ±10 mV.
     - ``ac`` and ``square`` benches, ``vcm_held_ac`` and ``vcm_held_square`` rows
   * - The drawn gyrator would leave out the common-mode feedback of transconductor B, whose
       loads take cm1 and cm2 from loops outside it.
     - Blocks the layout as specified
     - All three common-mode loops sit in the gyrator subcircuit and are drawn with it, and cm1
       and cm2 come out for gm_in, gm_s and gm_L.
     - ``cmloop`` bench; ``gyrator`` configuration (LVS)

Review of the first circuit
---------------------------

The first transistor circuit was then run through sign-off on a clean clone and reviewed again
against the specification and the revised plan. Seven further cases came out of it. Figures in
the last column are from ``signoff sim signoff/almpi.toml BENCH --corner C`` runs with the
extracted gyrator, unless the row says schematic.

.. list-table::
   :header-rows: 1
   :widths: 24 8 34 34

   * - The trim was used up at the slow process: code 1111 peaked at 4.023 MHz at 27 C, under the
       4.06 MHz target, and slow landed at 3.802 MHz.
     - Blocks the extracted peak row at slow
     - The ladder was centred on the corner spread (typical mid code near 4.13 MHz with the
       extracted gyrator). The ac bench prints ``end_room_pct`` and ``drift_pct``, held by the
       project rows ``trim_end_room`` (at least 1.5 %) and ``trim_drift`` (within 3 %). The end
       room is met since the trim legs were split and the ladder recentred; the drift is still
       missed at slow and stands on the pending list.
     - ``ac`` bench: ``end_room_pct``, ``drift_pct``, ``peak_mhz`` at every corner
   * - The unit's output conductance was seven times its budget (gm/go 15 to 24), which set the
       loss at slow (2.26 dB) and lifted the stopband 2.1 to 2.4 dB above the prototype.
     - Blocks the loss row and the stopband shape
     - A degenerated pair cannot exceed its own intrinsic gain (24 at L = 1 um for sg13_lv nmos),
       so the unit was folded into PMOS cascodes with cascoded NMOS sinks. gm/go is now 150 to
       320 on the single-unit bench, the first circuit's input lag network is gone (a single
       10 kohm gate resistor now cancels the lead of the drawn trim legs), and the untrimmed loss
       is under 0.2 dB at every corner.
     - ``trim`` bench: ``go_us``, ``gm_go``; ``ac`` bench: ``loss_db``, ``shape_2f0_db``,
       ``shape_3f0_db`` at every corner
   * - Third-harmonic rejection was taken from x, not from the carrier at the pins.
     - Changes the figure, not the limit
     - ``h3_rej_db`` is taken against carrier_p - carrier_n, and ``h3_rej_x_db`` from x is printed
       beside it. The attenuator's shunt is now one floating resistor. Its source resistance into
       the 85 fF at x is a pole near 90 MHz (the old comment put it above 30 MHz while the lag
       network's capacitors held it near 11.5 MHz), so it adds almost nothing to the rejection.
     - ``square`` bench: ``h3_rej_db``, ``h3_rej_x_db``
   * - Power-up with the carrier running was not covered.
     - Reliability
     - A ``powerup`` bench of the whole circuit from all nodes at zero, both supplies ramped in
       5 us with the carrier on and the code loaded afterwards, prints the output settling time
       and the three node common modes against vcm.
     - ``powerup`` bench, rows ``powerup_settle`` and ``powerup_cm_*`` in
       ``signoff/long/powerup.toml`` (``make powerup``, outside CI because of its run time). Run
       by ``signoff sim`` at all four corners on the present circuit: settled in 2 to 9 us, node
       common modes within 18.6 mV of vcm, no second state.
   * - The plan's vcm window did not fit the circuit.
     - Costs loss and THD at slow
     - It was replaced by a headroom rule: every transistor of a unit keeps 50 mV beyond its Vdsat
       with inputs and outputs at the swing peaks, at codes 0000 and 1111. The folded unit misses
       it at slow with code 1111, where the PMOS cascodes reach triode at the output's top.
     - ``headroom`` bench, row ``headroom`` (pending)
   * - No run showed the common-mode loops with the drawn wiring.
     - Blocks the stability rows with the layout
     - Each cmfb output leaves the gyrator on its own port (``cm1_fb``, ``cm2_fb``, ``cml_fb``) and
       is joined to its load-gate net in the filter. The cmloop bench opens each join in turn with
       the extracted gyrator in place.
     - ``cmloop`` bench: ``pm1_deg``, ``pml_deg``, ``pm2_deg``
   * - The peak's mismatch spread at slow_cold (sigma near 0.9 %) was larger than its budget of
       0.5 %, and the bias is shared by every unit.
     - Blocks the mismatch row after the re-centring
     - Single-block mismatch runs were started to find the dominant contributor. The mismatch row
       runs with the extracted gyrator, and signoff prints the spread of the samples.
     - ``ac`` bench: ``mismatch_yield`` at slow_cold (pending list holds the sigma budget)

Review of the drawn circuit
---------------------------

The landed circuit, with the gyrator drawn and extracted, was run through CI on a clean clone,
and the square bench was run again at the cold crossings with a 1.32 V supply and with half the
carrier at x. A reviewer with no part in the plan then read the specification, the plan, the
cells and those figures. Seven cases came out of it.

.. list-table::
   :header-rows: 1
   :widths: 24 8 34 34

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The whole circuit's third-harmonic rejection fails at -40 C: 32.64 dB at fast, 32.94 dB at
       slow_cold and 30.56 dB at ss, -40 C, 1.32 V. The units' third harmonic grows with the
       square of the swing and adds in phase to the ladder's own.
     - Blocks the headline row
     - The attenuator is now two RC sections with poles near 5.6 and 9 MHz at typical (Design
       failures, Third-harmonic rejection at the cold corners). The model's time solution
       attributes the units' part to each group, B2 first.
     - ``square`` bench: ``h3_rej_db`` at every corner in CI and at every crossing in
       ``signoff/long/crossed.toml`` (``make crossed``); ``make attribution``
   * - The square bench took its FFT while the envelope still moved (1.6 % over the window at slow
       and fast).
     - Measurement
     - The transient starts with the latch open on the held code, so the bias starts there; the
       window runs from 2 us, and the bench prints the envelope's change over it.
     - ``square`` bench: ``settle_pct``, project row ``square_settled`` (at most 0.2 %) at every
       corner and crossing
   * - Shaping the bias over temperature moves the peak with the code held, which the search at
       27 C cannot see.
     - Blocks the peak and yield rows
     - The lever was not used. A cold boost that does not follow the code also changes the trim
       law, and the trim range has under 0.4 % to spare (Design failures, same note).
     - ``ac`` bench: ``peak_mhz``, ``drift_pct`` at every corner; ``mismatch_yield``
   * - The peak budget did not add up and left out the 1.5 % aim.
     - Blocks the yield row if the drift is used
     - No drift was added. The held peaks and the mismatch samples' peaks are printed.
     - ``ac`` bench: ``drift_pct``; ``mismatch_yield`` at slow_cold
   * - A lower aim alone leaves fast with no trim room and does not move its peak.
     - Breaks a project row, gains nothing
     - The aim and the code range were left where they were.
     - ``ac`` bench: ``end_room_pct``, ``peak_mhz`` at fast
   * - With front-end poles the worst cold crossing uses bcs passives, which the crossed set left
       out.
     - Blocks the row at an allowed crossing
     - ``signoff/long/crossed.toml`` holds -40 C at 1.32 V for ss and tt with bcs and with wcs
       passives, and runs the ac, square and cmloop benches at every crossing.
     - ``make crossed``
   * - The power budget was spent, and moving current between groups cannot give the units
       enough on its own.
     - Costs margin
     - No current was added; the front end costs no power.
     - ``square`` bench: ``power_mw`` at typ; ``h3_rej_db`` at every corner

Review of the two-pole front end
--------------------------------

The front end alters the architecture, so before it was built a reviewer with no part in it read
the specification, the plan, the cells and the change with its first figures, ran single benches
on a scratch copy, and reported eight cases.

.. list-table::
   :header-rows: 1
   :widths: 24 8 34 34

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - tt, -40 C, 1.32 V with bcs passives reads 33.95 dB once the bench is settled, and ss at the
       same crossing reads less; neither was on the pending list.
     - Blocks the row at two allowed crossings
     - The units' part needs more current at the low codes or a more linear unit; the attempts
       are in Design failures. Both crossings stand on ``signoff/pending`` under ``crossed:``.
     - ``make crossed``: ``square`` at ``cold_high_ss_bcs`` and ``cold_high_tt_bcs``
   * - The change's first figures came from an unsettled window and read high (fast 35.56 dB
       against 35.43 dB settled).
     - Measurement
     - Every figure was taken again with the settled bench.
     - ``square`` bench: ``settle_pct`` row at every corner and crossing
   * - The model's one-pole fit of the front end returns a negative pole for two poles, and the
       time model then drives x 2.3 dB too high.
     - Blocks the model's time records
     - The model measures the attenuator and gm_in's input from 10 kHz to 1 GHz and applies the
       complex ratio at each carrier harmonic; the fit is gone.
     - pytest: a two-pole network gives the analytic drive at every harmonic and matches a direct
       time solution
   * - The plan's in-phase sum with the review's split predicts 36.2 dB at fast, against 35.43 dB.
       The front end turns the units' part against the linear part by 3 phi(4 MHz) - phi(12 MHz),
       and at bcs the two parts add almost in phase.
     - Costs margin
     - The attribution record gives each part and each group as a phasor against the linear part.
     - ``make attribution``
   * - ``make crossed`` had no prerequisites, but the crossings now need the drawn gyrator and the
       latch netlist.
     - A check that cannot run fails
     - The target builds ``all`` first.
     - ``make crossed`` from a clone without ``build/``
   * - ``h3_rej_x_db`` no longer compares two squares, so its gap to ``atten12_db`` is no longer the
       units' distortion.
     - Misleading figure
     - It is kept as the filter's own rejection from x, and the datasheet says what it measures.
     - ``square`` bench output
   * - The shunt's comment gave 58.9 kohm where the drawn resistor is 60 kohm.
     - Minor
     - The shunt was reset for 150 mV at typical and its comment gives the drawn value.
     - ``square`` bench: ``vout_mv`` at typ
   * - The datasheet, the model notes, the README and the pending list described the one-pole
       front end.
     - Minor
     - They were rewritten with the change, and the curves and model records were run again.
     - ``make curves``, ``make sweep``, ``make noise``
