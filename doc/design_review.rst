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
       VOFS + |VTP| while RDY is low. Every cascode gate has a level before the bias runs.
     - ``startup`` and ``bias`` print vin_peak (100 pF in ``bias``); ``make stress`` bounds
       every device voltage in the start-up and load-step runs at tt.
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
     - RTL of ``undershunt_filter``; the logic bench that covers it is not built yet.
   * - DR8
     - An overload pulls VIN under the bias minimum, RDY falls, and a reset would clear the
       trip and start a hiccup.
     - moderate
     - RDY low forces PASS_EN low and, with EN high, sets the tripped state.
     - ``shutdown`` with event 1 (load step to twice the input current).
   * - DR9
     - slow_cold: a VOFS follower gives VDDL of 1.20 to 1.25 V, under the slowest Liberty.
     - minor
     - VDDL is budgeted at 1.28 to 1.95 V and the flow times ss_n40C_1v28 and ff_n40C_1v95.
     - ``dc`` prints vddl at every corner; the flow is not built yet.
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
     - ``shutdown`` row shutdown_vin (events 0 and 1, every corner); ``make stress`` at tt.
   * - R3
     - The three copies of the tripped state have the same inputs, and synthesis merges them
       into one flip-flop while every row still passes.
     - moderate
     - The synthesis script marks the three registers keep before any optimisation.
     - ``tests/test_tripped_copies.py`` checks for three flip-flops in the mapped netlist.
       The gate-level upset run is not built yet.
