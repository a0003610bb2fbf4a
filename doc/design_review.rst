Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who worked concrete cases
through it and reported each fault with its failing case. A second review of the plan added
R1 to R3. The table keeps each finding, what was changed, and the run or test that covers it.
The benches are those of ``signoff/weave_shunt.toml``; the tests are under ``tests/``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - slow_cold, 4 mA in, 2 mA load, VIN 2.49 V: a PMOS follower stacks two PMOS gate
       drops and the OTA floor, 2.8 V, so VOUT collapses.
     - serious
     - The pass gate is driven by an NMOS source follower in its own p-well, pulled down by a
       sink current, so its drop leaves the low-VIN stack. Its own tight case is fast_hot,
       16 mA, no load.
     - ``dc`` rows vout_4ma, vout_4ma_mismatch and main_corners, with the OTA output printed
       against its floor and ceiling.
   * - DR2
     - 12 mA in, 0 and 10 mA load: a flat gain to a 40 MHz crossover gives at least 1.8 ohm
       of output resistance, 36 to 48 mV over the load range.
     - serious
     - A lag network at the OTA output sets the mid-band gain and the crossover, and the
       long-channel OTA's DC gain sets the load regulation.
     - ``dc`` rows vout_12ma; ``loadstep`` (dev_mv, rout_ohm); ``stab_ldo``.
   * - DR3
     - Poles above 120 MHz need an OTA tail near 300 uA, which puts Iq near 870 uA.
     - serious
     - Crossover of 15 to 25 MHz, a follower sink that tracks the pass replica, and replicas
       scaled so their own currents stay small. Budget 680 uA.
     - ``dc`` iq_ua at tt; ``stab_ldo`` prints the crossover.
   * - DR4
     - Before the bias runs nothing sinks the input current, and with 100 pF VIN passes
       5.5 V within tens of nanoseconds.
     - serious
     - A start-up clamp that needs no bias turns the shunt device on from VIN above about
       VOFS plus a PMOS threshold while RDY is low. Every cascode gate has a level before the
       bias runs.
     - ``startup`` and ``bias`` print vin_peak (100 pF in ``bias``); ``make stress`` bounds
       every device voltage in the start-up, load-step and shutdown runs at tt.
   * - DR5
     - 16 mA in, no load, 100 pF: the shunt-loop crossover meets the cascode-source pole and
       the phase margin falls to 25 to 38 deg.
     - serious
     - Both extremes are budgeted, the damping at the lowest shunt current with 4.7 nF and
       the crossover below a third of the cascode-source pole at 16 mA with 100 pF.
     - ``stab_shunt`` over 100 pF to 4.7 nF, printing the crossover beside pm_deg.
   * - DR6
     - tt, 16 mA: a replica that sinks from X at 2.2 V sees another drain voltage than the
       shunt device, so the sensed ratio is 3 to 8% low.
     - moderate
     - The shunt device and both replicas have identical cascodes with their gates at VOFS,
       so all their drains sit near 1.1 V.
     - ``benches/blocks/shunt.sp`` prints the ratios and drain voltages; ``dc`` input_iv_tt.
   * - DR7
     - CLK stops and then EN falls: PASS_EN stays high, since EN only reaches it through the
       synchroniser.
     - moderate
     - EN low clears the synchroniser, counter and tripped state without a clock; only the
       release is synchronised.
     - The logic bench (row logic_bench), whose cases release and drop EN and clear a trip
       with the clock stopped.
   * - DR8
     - An overload pulls VIN under the bias minimum, RDY falls, and a reset would clear the
       trip and start a hiccup.
     - moderate
     - RDY low forces PASS_EN low and, with EN high, sets the tripped state.
     - ``shutdown`` with event 1 (load step to twice the input current); the logic bench's
       brown-out cases, with the clock running and stopped.
   * - DR9
     - slow_cold: a VOFS follower gives VDDL of 1.20 to 1.25 V, under the slowest Liberty.
     - minor
     - VDDL is budgeted at 1.28 to 1.95 V and the flow times ss_n40C_1v28 and ff_n40C_1v95.
     - ``dc`` prints vddl at every corner; the flow's rows flow_setup and flow_hold at
       ss_n40C_1v28 and ff_n40C_1v95.
   * - DR10
     - 300 runs in CI, 97 of them power-up transients with logic, take 100 CPU minutes.
     - minor
     - Each dc run stays near 40 s of CPU: short power-up, KLU, only the needed nodes saved.
     - Run times printed by ``signoff run``.
   * - R1
     - Enabling into a discharged 4.7 nF output with 100 pF on the input: the pass takes more
       than the input current, VIN collapses, RDY falls, and the brown-out rule latches the
       regulator off at every enable.
     - serious
     - A soft start in the LDO limits the charging current, so the shunt keeps some current
       and VIN stays on its line while the output charges.
     - ``startup`` prints vin_low, and the project's row startup_4ma_100p holds the case at
       4 mA, 2 mA load, 100 pF in and 4.7 nF out to the 50 us of the start-up row.
   * - R2
     - fast_hot, 16 mA, 10 mA load, 100 pF: EN falls and the pass stops within nanoseconds,
       so the freed 10 mA takes VIN past 5.5 V in 15 ns.
     - serious
     - The pull-up of the pass gate is current-limited, so turn-off takes about 1 us and the
       shunt loop takes the current over.
     - ``shutdown`` row shutdown_vin (events 0, 1 and 2, every corner); ``make stress`` at
       tt.
   * - R3
     - The three copies of the tripped state have the same inputs, and synthesis merges them
       into one flip-flop while every row still passes.
     - moderate
     - The synthesis script marks the three registers keep before any optimisation.
     - ``tests/test_tripped_copies.py`` checks for three flip-flops in the mapped netlist;
       the fault merged_tripped_copies; the rows tripped_flops and upset_failures (the
       gate-level upset run on the routed netlist).

Review of the first circuits
----------------------------

The first whole-regulator cut was read device by device and its failing runs were traced in
their waveforms. A review of the revised plan added RV1 to RV4. The benches named here are
those of ``signoff/weave_shunt.toml`` and ``signoff/shunt_core.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR11
     - fast_hot, 4 mA in, 2 mA load: the comparator's copy mirror starves, RUS folds back
       under VREF from about 2.5 mA of shunt current up to 16 mA, US is high from power-up
       and the regulator latches off.
     - serious
     - The replica and copy branches each have their own current limit from PB, the copy is
       1:2 into a doubled RUS, and a PMOS clamp caps RUS.
     - ``us_margin`` row us_margin (RUS at least 150 mV over VREF above the trip, shunt
       current up to 16 mA, every corner); ``undershunt`` row undershunt_trip; ``dc`` rows
       vout_4ma and main_corners at fast_hot.
   * - DR12
     - fast_hot dc run: a comparator edge and a 200 mV VDDL dip fall in one solver step and
       the tripped state sets with no clock edge.
     - serious
     - VDDL has a 3 uA bleed, 18 pF of MIM and a 600 um follower, and moves by at most 11 mV.
       Flip-flops still changed state with no cause in long runs, so every bench integrates
       with gear, limits its step to 50 ns where the logic is clocked (20 ns in ``share`` and
       the slice's benches) and puts 1 Gohm from every node to ground (design notes,
       Simulation of the logic with the transistors).
     - ``dc`` prints vddl_min, vddl_max and vddl_swing_mv; ``make stepcheck`` reruns each
       transient bench of one module at tt with a ten times tighter step (design notes, Step
       convergence, commit 6562894). The slice's benches are not in it (slice_step_proof in
       ``signoff/pending``).
   * - DR13
     - tt, -40 C, two modules on 20 mA: 11.2% in sample 9 of 10. The sense path's mismatch
       is about twice the plan's estimate.
     - serious
     - A pass replica of distributed fingers folded 1:1 by a common-centroid mirror with
       matched drains, shunt-amplifier loads of three times the area.
     - ``share`` rows share and share_stretch (10 samples, tt and slow_cold at -40 C);
       ``benches/blocks/share_sigma.sp`` prints the sigma of each contributor.
   * - DR14
     - slow_cold, 12 mA in, 10 mA load, 100 pF in, 4.7 nF out: 41.1 deg, a case that the
       bench did not run.
     - serious
     - stab_shunt sweeps 2.2 and 4.7 nF on the output against eight input values from
       100 pF to 4.7 nF.
     - ``stab_shunt`` rows pm_shunt and pm_shunt_full_load.
   * - DR15
     - The known loop with its sign flipped read 185.9 deg and passed, and a latched-off
       operating point was judged as well.
     - serious
     - ``benches/loopgain.ngs`` returns -999 for positive feedback at low frequency or a
       crossing with the phase above zero, and keeps the least margin over every 0 dB
       crossing. Both stab benches judge a margin only with VOUT in its 2% band and RDY high.
     - ``tests/test_loopgain.py`` (flipped sign, a later crossing with less margin, no
       crossing, a missing plot); rows pm_shunt and pm_ldo. ``tests/test_datasheet_plots.py``
       holds the datasheet's margins to the script on the same cases.
   * - DR16
     - Both modules latch off and still split the line evenly, so err_pct reads near zero.
     - serious
     - err_pct is 1000 unless both outputs are within 2%.
     - ``share`` rows share and share_stretch.
   * - DR17
     - Every bench stopped before blanking ended, so no run showed US held for PERSIST
       cycles turning the pass off.
     - serious
     - ``shutdown`` event 2 servoes the load until the shunt current sits at 0.2 mA, so US
       persists past blanking and the filter turns the pass off with RDY high throughout.
     - ``shutdown`` row shutdown_vin (events 0, 1 and 2, every corner); ``make stress``
       bounds every node of the event 2 run at tt.
   * - DR18
     - tt, 12 mA, no load: R3's current, the sense currents and the replicas returned on
       VSSP and were booked as shunt current.
     - serious
     - Only the shunt device and its degeneration return on VSSP. Each replica returns on
       VSS through a strap of 100 times the VSSP strap's resistance at 1/100 of the current.
     - ``dc`` row iq (iq_ua in VSS at 12 mA, 0 and 10 mA load); ``benches/blocks/shunt.sp``
       prints both strap drops.
   * - RV1
     - Eight times the load area puts the amplifier's load pole near 26 MHz, inside the
       shunt loop at 16 mA and 100 pF.
     - serious
     - Three times the area.
     - ``benches/blocks/shunt_amp.sp`` prints the load pole; ``stab_shunt`` at 16 mA and
       100 pF.
   * - RV2
     - The comparator's supply rule had no upper bound, and from VDDL RUS could not pass
       VREF at slow_cold.
     - serious
     - The copy mirror is fed from VIN through two limited branches of about 15 and 7.5 uA,
       and RUS is clamped.
     - ``us_margin`` at every corner, printing rus_margin_mv and rus_max.
   * - RV3
     - A replica returned on VSS away from the shunt device's source misses 4.8 mV of ground
       drop at 16 mA, about 40 mV of VIN.
     - moderate
     - The replica returns carry their own straps, 100 times the VSSP strap, so both drops
       agree.
     - ``dc`` row input_iv_tt with the straps in the schematic; ``benches/blocks/shunt.sp``.
   * - RV4
     - A 20 uA VDDL bleed takes VDDL under 1.28 V at slow_cold.
     - moderate
     - A 3 uA bleed with 18 pF of MIM and a wider follower.
     - ``dc`` prints vddl_min at slow_cold.
   * - M1
     - loadstep looked only downward on the rising edge and upward on the falling one.
     - moderate
     - Each edge's window is read both ways against the level before that edge.
     - ``loadstep`` row load_step (dev_rise_mv, dev_fall_mv).
   * - M2
     - bias.start_us took RDY's first rise with a floor at zero, so a glitch could pass.
     - moderate
     - RDY's last rise counts, and RDY must be high at the end of the run.
     - ``bias`` row bias_startup.
   * - M3
     - stab_shunt read the gm of schematic devices, which the extraction renumbers.
     - moderate
     - The cascode-source and load poles are printed by the block bench.
     - ``benches/blocks/shunt_amp.sp``.
   * - M4
     - The LDO's gate pull-up had a middle node with no DC path (13.5 V in make stress).
     - moderate
     - A small PMOS diode from VIN gives SWM its DC path. The largest spread is now 4.81 V
       (shutdown at tt, the logic's thin-oxide cells left out of the bound).
     - ``make stress`` (start-up, load step, shutdown events 0, 1 and 2 at tt).
   * - M5
     - Headroom: the LDO tail at slow_cold and 2.48 V, its mirror output at fast_hot and
       4.05 V, the amplifier's M14 and M16 at slow_cold.
     - moderate
     - The LDO tail is a wider device fed from its own diode (114 mV at ss, -40 C, VIN
       2.47 V), and the amplifier's mirrors run at low gm/I (M14 and M16 74 mV there). The
       LDO mirror output was mended with a wider, shorter mirror, a 500 um follower, longer
       tracking-sink devices and a lower lag resistor (design notes, Mirror output at the
       ceiling): at ff, 105 C, 16 mA and no load it has 229 mV against a Vdsat of 140 mV in
       the block bench. fs with no load still misses (DR19).
     - ``dc`` prints ota_floor_mv and ota_ceiling_mv; ``benches/blocks/ldo.sp`` and
       ``benches/blocks/shunt_amp.sp`` print the rest; ``make crossings``.
   * - M6
     - Wire loads were missing on NP, NN, NG2 and VNC, and VSSP had no wire resistance.
     - moderate
     - The four nodes are inside the drawn core and take their loads from the extraction.
       VSSP has a 0.3 ohm strap of the kit's metal resistor.
     - Every bench of ``signoff/weave_shunt.toml`` simulates the extracted core.
   * - M7
     - The input slope is 117 ohm at fast_hot, so VIN is 7% above the line at 16 mA.
     - moderate
     - The datasheet gives the I-V line per corner (section Input line).
     - ``dc`` vin_err_pct at every corner (printed); row input_iv_tt at tt; the datasheet's
       line runs at tt, slow_cold and fast_hot.

Review of the signed-off regulator
----------------------------------

The regulator at commit 4cacbc2, which met every row at the three sign-off corners, was
reviewed from its netlists, the waveforms of its crossed-corner failures, every bench against
its row, the drawn core and the documents. A review of the plan that answers it added RV5 to
RV11. RV5 to RV9 concern the four-module slice, which is built with its power-good cell and
sequencer. The fixes of DR19 to DR27, RV5 to RV10 are built. DR22 is missed and stands in
``signoff/pending``, and DR28 and RV11 wait for the drawn power stages.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR19
     - fs, 27 C, no load: VOUT 1.851 V at 4 mA and 1.927 V at 16 mA. The tracking replica
       MR2 (one finger, its drain 1 V from the pass device's) runs at 1/122 of the pass
       current instead of 1/1000, so the follower's sink is ten times too strong and the OTA
       output reaches VIN. A larger minimum load alone would need about 0.5 mA.
     - serious
     - Both pass replicas become multi-finger devices spread through the pass array, with
       their drains held at VOUT by cascodes and the tracking mirror's drains matched, and a
       fictive load that is large with no load and switches itself off as the load rises
       (Habib et al., Shunt Regulator for the Serial Powering of the ATLAS CMOS Pixel
       Detector Modules, Section II).
     - ``dc`` rows at every corner with no load, printing the ceiling VIN less the OTA output
       and both replica ratios; ``make crossings`` at fs and sf with no load; the ldo block
       bench printing both replica ratios at no load and 10 mA at each corner. At fs with no
       load VOUT is over its limit at 12 and 16 mA in, at 27 and 105 C (crossing_fs_ceiling
       in ``signoff/pending``).
   * - DR20
     - ss, -40 C, high resistors and capacitors, 4 mA in, 2 mA load: the OTA winds up at its
       floor during the soft start, the tracking sink then pulls the pass gate to 0 V, VIN
       falls to 1.63 V, US asserts and VOUT overshoots to 2.01 V before it settles (``make
       crossings``, commit 5a83996). dc judges only its last 4 us.
     - serious
     - A start sink of a few uA on the pass gate while the soft start runs, cut with RUN
       (RV10), the tracking sink held off while the start current flows, and the OTA tail
       held off until PASS_EN.
     - Rows vout_peak_dc and vin_min_dc with their mismatch rows, vout_peak_startup and
       vin_min_startup (at most 1.9 V, at least 2.2 V) at every corner; ``make crossings``
       at ss_cold_rc_high.
   * - DR21
     - tt, 12 mA in 10 us, 4.7 nF on both nodes, 10 mA load: VOUT rises to 0.49 V before
       RDY, because the OTA tail runs once NB is up and drags the pass gate down
       through the follower's gate capacitance.
     - moderate
     - The OTA tail is held off until PASS_EN rises, which also covers the time before RDY.
     - ``startup`` row vout_before_enable (at most 0.1 V).
   * - DR22
     - fast_hot, no load, 4.7 nF: a pole near 1 kHz from the 36 kohm no-load output
       resistance takes the phase to -180 deg near 38 kHz with 23 dB of gain, below the
       crossover, so the loop is conditionally stable where the OTA saturates.
     - moderate
     - The fictive load of DR19 was to lower the no-load output resistance. Being a current
       sink it lowers it too little, and three attempts fell short (design notes, LDO phase
       dip at no load).
     - ``stab_ldo`` prints pm_below_fc_deg beside pm_deg, judged by the row
       pm_ldo_below_crossover (at least 30 deg at fast_hot with no load), which is missed
       and stands in ``signoff/pending``.
   * - DR23
     - Any corner or sample: blanking ignores US for 64 cycles after EN, and every bench that
       judges an operating point stops before it ends, so a circuit whose flag is asserted
       there would pass every output row and switch itself off later.
     - serious
     - dc and share fail the output figure when US is high at the end of the run.
     - ``dc`` (vout reads 0 when US is above half of VDDL in the window) and ``share``
       (err_pct reads 1e3) at every corner and sample; ``tests/test_flag_figures.py``.
   * - DR24
     - sense_chain_open, core_loop at tt, 16 mA: VIN is 15.5% under the line, yet X is
       0.26 mV from VOFS and core_x_error is met, since any loop with DC gain holds X there.
     - serious
     - core_loop prints VIN against 2.2 V + 100 ohm x Iin, judged as a second row of the
       core.
     - The row core_vin_line of ``signoff/shunt_core.toml`` (within 5% at tt), with the
       planted fault sense_fold_ratio (a 2:6 fold drawn and netlisted alike, so LVS
       matches) caught by it.
   * - DR25
     - sense_chain_open moves the model's shunt ratio from 100.4 to 173.7, but model_vin
       stays met and the fault entry judges input_iv_tt only, so nothing in CI sees the model
       follow the circuit. The patch's header promises figures that the run does not show,
       and the model bench accepts any VOUT above 1.7 V without RDY.
     - moderate
     - A second fault entry on the same patch whose command fails when the model's shunt
       ratio leaves 95 to 105, a true header, and VOUT within 2% with RDY high in the model's
       transistor run.
     - The fault entry sense_chain_open_model (``tools/figure_check.py`` on the model's
       n_shunt) in signoff's fault check; ``tests/test_figure_check.py`` and
       ``tests/test_model_bench.py``.
   * - DR26
     - fast_hot, shutdown by a persistent trip: VIN peaks at 4.87 V against 4.40 V at tt, but
       ``make stress`` runs tt only.
     - moderate
     - The stress runs at all three corners.
     - ``make stress`` at tt, slow_cold and fast_hot, in CI; ``tests/test_run_deck.py``.
   * - DR27
     - tt and slow_cold, 1 ms ramp to 12 mA: RDY rises with VIN at 2.26 and 2.01 V and about
       0.3 mA on the line, so RDY does not say that the line can carry a load.
     - moderate
     - EN stays low until the line carries its final current, and the slice waits for RDY
       high and US low on every module as a guard only (RV7).
     - ``bias`` prints vin_at_rdy. The datasheet states the rule for EN, and slice_start
       raises EN after the line ramp. The 1 ms ramp of the slice is not run (RV9).
   * - DR28
     - The sense mirror's dummies are separate devices in their own guard rings, the 1:1
       copies M11 and M13 sit 16.6 um apart, the matched nets run on trunks in order of first
       appearance (NG1 84 fF against NG2 68 fF, NP 188.6 fF to VIN against NN 146.3 fF), and
       the extracted devices carry no sa or sb.
     - moderate
     - Dummies on the same diffusion, the 1:1 copies common-centroid, and a spine order with
       the pairs side by side and VSS between groups and between NP and VIN.
     - Not built. The layout corrections belong to the work on the drawn power stages, which
       is not built yet.
   * - DR29
     - The datasheet allowed 0 to 10 mA of load with no word of DR19 or DR20, this table
       said that the logic bench, the flow and the upset run were not built and that the LDO
       mirror sat in triode at ff, 105 C, the design notes kept superseded entries and a long
       section of run times, and the datasheet's plot script repeated the raw reader of the
       device-voltage check and the loop-margin script.
     - moderate
     - The datasheet has a section of known limitations, this table is brought up to date,
       the design notes keep failures with their cause and fix, ``tools/spice_raw.py`` is the
       one raw reader, and the datasheet's loop margin is held to ``benches/loopgain.ngs``.
       The step proof of DR12 is rerun at the present cells (design notes, Step
       convergence).
     - ``tests/test_spice_raw.py``; ``tests/test_datasheet_plots.py`` on the cases of
       ``tests/test_loopgain.py``; reading at the next review.
   * - RV5
     - slow_cold, -40 C, 48 mA, loads 10, 5, 2 and 0 mA: each module carries a quarter of the
       line whatever its domain draws, so module 0's shunt falls under the trip once its share
       error reaches 5.9%.
     - serious
     - The plan states each domain's limit (about 0.92 x Iline/4 - 1.4 mA), the share bench
       uses loads 8, 5, 2 and 0 mA at 48 mA, and the 16 mA start runs 2 mA on each domain.
     - ``slice_share`` (row slice_share, five samples at tt and at slow_cold, -40 C);
       ``slice_start`` at 48 mA at every corner and at 16 mA at slow_cold. The datasheet gives
       the domain limit against the line current.
   * - RV6
     - Shutdown or trip: the shutdown switch holds FB at 1.6 V, so a power-good tap on the LDO
       divider reads high while VOUT is 0 V, and passes VREF at about 1.2 V during the soft
       start.
     - serious
     - Power good reads VOUT through a divider of its own and is gated with PASS_EN.
     - ``power_good`` (rows pg_rise, pg_rise_in_band, pg_hysteresis, pg_off at every corner
       with eight samples) and the planted fault pg_hysteresis_inverted; slice_start's order
       rows.
   * - RV7
     - A 1 ms line ramp with EN tied high: US releases with about 4 mA on a 48 mA slice line,
       the domains are enabled long before the line can carry their soft starts, VIN
       collapses, and every module latches itself off once its blanking ends.
     - serious
     - EN stays low until the line carries its final current, for one module as for the
       slice. The wait for RDY and US is a guard, not a line detector.
     - The datasheet's operating conditions and slice section; slice_start in both modes
       with EN raised after the line ramp.
   * - RV8
     - A 10 us ramp to 48 mA with EN tied high: the sequencer's flip-flops wake in arbitrary
       states before RDY, and an enable that wakes high sets a module's tripped bit.
     - serious
     - EN low at power-up is the sequencer's asynchronous reset. After a trip or brown-out it
       leaves the EN pins as they are and raises FAULT.
     - ``slice_logic`` (rows slice_logic_bench and slice_logic_reset): the sequencer's
       testbench around four models, with its trip case, and its reset test in Icarus.
   * - RV9
     - At 1.57 CPU-s per module and us a 250 us four-module start costs about 31 CPU-minutes,
       and the planned slice runs would take CI to about 50 minutes on 8 cores.
     - serious
     - Start runs end 10 us after DONE, share runs hold the clock low after the burst, no 1 ms
       ramp in CI, and fewer corners and samples for the slice.
     - The CPU time of each slice bench, recorded in the design notes (Four-module slice).
       The slice's benches and CI both exceed this budget (design notes, CI time).
   * - RV10
     - EN low, a trip or a brown-out: the soft start returns to its start state whenever
       PASS_EN is low, so a start sink switched by the soft start alone would be on in
       shutdown and would hold the pass device on against the 1 uA pull-up.
     - moderate
     - The start sink is cut with RUN, as MSE and MRS are.
     - ``shutdown`` at every corner (row shutdown_vin) and ``make stress`` at the three
       corners.
   * - RV11
     - Extraction here is capacitance only, so the resistance of a strap between a replica
       and its main device (about 1% of ratio per mV at 4 uA a finger) never reaches a
       simulation, and a ratio row on a drawn block would pass any drawing.
     - moderate
     - The row judges the circuit's systematic ratio at light load and full current (within
       3%, nominal devices), and each layout script computes the strap drop from the kit's
       sheet and via resistances and keeps it under 0.5 mV.
     - Not built. The ldo_pass and shunt configurations and the layout scripts that print the
       drops belong to the drawn power stages, which are not built yet.
   * - C1
     - ff, high R and C, -40 C, 16 mA, 10 mA load: LDO margin 32.9 deg.
     - serious
     - No mirror-node MIM; OTA tail 140 uA, RZ 9.1 kohm, 52 lag units.
     - Row pm_ldo_full_load_cold, -40 and 27 C.
