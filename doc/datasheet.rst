weave-shunt datasheet
=====================

weave-shunt is a shunt-LDO regulator macro in SKY130 for a sensor node that is fed from a
series current line of 4 to 16 mA. Seen from the line, the macro is a resistor with an
offset, VIN = 2.2 V + 100 ohm x Iin, so several modules can share one line. It regulates a
1.8 V output for loads of 0 to 10 mA and burns the line current that the load does not take
in a cascoded, source-degenerated shunt device. An under-shunt comparator and a persistence
filter switch the output off when the load takes so much that the shunt runs dry.

Block diagram
-------------

::

    Iin --> VIN --+-------------+----------------------+-----------------+------------+
                  |             | R3 10k               |                 |            |
             +----+-----+   +---+--------------+   +---+--------+   +----+-----+ +----+-----+
             | shunt    |SG | shunt_amp, sense |   | ldo        |   |undershunt| | bias     |
             | MS, casc,|<--+ Cc/2 x 2 into    |   | 5T OTA, lag|   | replica, | | beta     |
             | Rd,      |   | the cascodes,    |<--+ NMOS SF,   |   | compar., | | mult.,   |
             | replicas +-->| node X at VOFS   |   | pass, repl.|   | hyst.    | | clamp,   |
             +----+-----+   +------------------+   +---+----^---+   +----+-----+ | VDDL, RDY|
                 VSSP          ^ start-up clamp       VOUT  | PASS_EN    | US    +----------+
                               | (RDY low)                  |            v
                                                      +-----+--------------------+
                                                      | undershunt_filter        |<- CLK EN PERSIST[5:0] RDY
                                                      +--------------------------+

Operation
---------

The shunt loop holds the sense node X at VOFS. The current in R3 is then the sensed share of
the shunt and pass currents, and VIN follows the line current along R3's slope. The LDO
regulates VOUT from VIN to 1.5 times VREF.

When the line first comes up, the bias starts and asserts RDY within 10 us of VIN passing 2.4 V
(the row bias_startup). The release of EN is synchronised to CLK, after which PASS_EN turns the
pass device on and the output starts. For the first 64 clock cycles the under-shunt flag US is
ignored while the output charges. After that, US held for PERSIST consecutive cycles (0 counts
as 1) latches the tripped state, turns the pass device off and asserts TRIPPED. RDY falling
while EN is high does the same, so a brown-out under overload latches off. EN low clears the
latch.

EN must be low while the line comes up, and it must stay low until the line carries its final
current. A module enabled earlier starts its output from a line that cannot yet carry the soft
start and the load, so VIN collapses and the module latches itself off, either because RDY
falls with EN high or because US persists past blanking. It stays off until EN is taken low
again (Design review, DR8 and RV7). RDY is no sign that the line is up: on a 1 ms ramp it
rises with about 0.3 mA on the line (Design review, DR27).

Ports
-----

The ports are those of the top-level subcircuit ``weave_shunt`` in ``spice/weave_shunt.spice``.

============  =========  ============  ==============================================
Port          Direction  Domain        Function
============  =========  ============  ==============================================
VIN           power in   line          current-fed input, 2.2 V + 100 ohm x Iin
VOUT          power out  1.8 V         regulated output, 0 to 10 mA
VSS           ground     0 V           return of the bias, amplifiers, sense,
                                       replicas and logic
VSSP          ground     0 V           return of the shunt device, joined to VSS
                                       outside the macro
VREF          input      1.2 V analog  reference, VOUT = 1.5 x VREF
VOFS          input      2.2 V analog  offset reference of the input line, shared
                                       by paralleled modules
CLK           input      1.8 V logic   1 MHz clock of the persistence filter
EN            input      1.8 V logic   enable, active high, must be low until the
                                       line carries its final current
PERSIST[5:0]  input      1.8 V logic   under-shunt persistence in clock cycles,
                                       PERSIST5 to PERSIST0 in SPICE
US            output     VDDL          raw under-shunt flag
TRIPPED       output     VDDL          latched shutdown
============  =========  ============  ==============================================

VDDL is the macro's own logic supply, taken from VIN by a follower. In the dc bench at 4 mA in
and 2 mA load it sits near 1.42 V at slow_cold, 1.59 V at tt and 1.78 V at fast_hot (Design
notes, VDDL edges), so US and TRIPPED must be level-shifted or read by a comparator where the
chip's logic runs at 1.8 V.

Operating conditions
--------------------

====================================  ========================  ==========================
Condition                             Range                     Note
====================================  ========================  ==========================
Line current Iin                      4 to 16 mA
Load current                          0 to 10 mA                0 and 2 mA at 4 mA in;
                                                                see Known limitations
Temperature                           -40 to 105 C              the corners below
Capacitance on VIN                    100 pF to 4.7 nF
Capacitance on VOUT                   2.2 to 4.7 nF
VREF                                  1.2 V                     through 1 kohm in the benches
VOFS                                  2.2 V                     through 1 kohm in the benches
CLK                                   1 MHz, 1.8 V levels
====================================  ========================  ==========================

The specification's corners move process, temperature and the passives together:

===========  =======  ======  ==========================
Corner       Process  Temp    Resistors and capacitors
===========  =======  ======  ==========================
tt           tt       27 C    typical
slow_cold    ss       -40 C   low
fast_hot     ff       105 C   high
===========  =======  ======  ==========================

Known limitations
-----------------

Two cases outside the sign-off corners miss the output row, and both stand in
``signoff/pending``. They come from ``make crossings`` at commit 5a83996 (``signoff sim``,
extracted core, other blocks schematic), recorded in the document Crossed corners.

- At fs, 27 C, with no load, VOUT reads 1.851 V at 4 mA in and 1.927 V at 16 mA in, against
  1.836 V. The OTA output runs into VIN because the follower's sink is too strong at light load
  (Design review, DR19). With 2 mA of load the same corner reads 1.8156 and 1.8196 V, and
  loads between 0 and 2 mA were not run there.
- At ss, -40 C, with high resistors and capacitors, 4 mA in and 2 mA load, the soft start
  lets the pass device turn fully on. VIN falls to 1.63 V and VOUT overshoots to 2.01 V before
  the output settles at 1.8096 V (Design review, DR20).

Both will be mended in the LDO, and this section will then be rewritten. The output before
RDY at start-up and the phase dip of the LDO loop at no load are described with their plots
below.

Blocks and views
----------------

Only the shunt core is drawn so far. Every figure in this datasheet names the view that it
comes from.

=====================  ==========================================  ==============================
Block                  Contents                                    View in the simulations
=====================  ==========================================  ==============================
shunt_core             shunt amplifier (shunt_amp) with its        drawn in Magic, clean in DRC
                       compensation, sense mirror (sense), R3      and LVS, extracted
                                                                   (capacitance only)
ldo                    OTA, lag network, follower, pass device     schematic, to be drawn
                       and replicas
shunt                  shunt device, cascodes, degeneration,       schematic, to be drawn
                       sense and under-shunt replicas
bias                   beta multiplier, start-up clamp, VDDL, RDY  schematic
undershunt             under-shunt comparator                      schematic
undershunt_filter      persistence filter and shutdown latch       synthesised sky130_fd_sc_hd
                                                                   cells as transistors; routed
                                                                   by the stock flow for timing
=====================  ==========================================  ==============================

Reference inputs
----------------

VREF and VOFS draw almost no DC current, and their load is mainly gate capacitance. The DC
current into each pin comes from a copy of the dc bench that also saves the currents of
the VREF and VOFS sources, run by ``signoff sim`` with a configuration that includes
``signoff/weave_shunt.toml`` (tt, 12 mA in, 0 and 10 mA load, commit 307d07f, extracted core
and schematic blocks, averaged over 36 to 40 us). The sources read 2.400 nA and 4.50 nA. Of
this, 2.4 nA and 4.4 nA flow in the 1 Gohm that every bench puts from each node to ground
(``rshunt``), on the source node and on the pin, and the table gives the rest. The gate
capacitance is estimated from the device sizes in the schematics with the kit's oxide of
11.6 nm (2.98 fF/um\ :sup:`2`). Where the table gives a range, the lower figure is the oxide
over the channel alone and the upper one adds the overlap capacitance of both edges.

=====  =============================  ==========================================================
Pin    DC current into the pin, tt    Gate capacitance, estimated
=====  =============================  ==========================================================
VREF   below 1 pA at 0 and 10 mA      about 1 pF: 310 um\ :sup:`2` of gate (the LDO's input
       load                           device, the comparator's input device and its clamp
                                      follower)
VOFS   0.10 nA at 0 and 10 mA load    9.5 to 13 pF: 3,200 um\ :sup:`2` of gate, of which
                                      2,500 um\ :sup:`2` are the shunt device's five cascodes
                                      and 600 um\ :sup:`2` the VDDL follower
=====  =============================  ==========================================================

Paralleled modules share VOFS, so its source sees this load once for each module. The benches
drive both pins through 1 kohm.

Results
-------

Specification
~~~~~~~~~~~~~

Every row of the specification is listed below with its limit and its worst figure over the
corners, load points and mismatch samples that the row names, from the CI run of commit
0b1d47d (``signoff run`` of ``signoff/weave_shunt.toml`` and ``signoff/shunt_core.toml``,
both SIGNOFF PASS).
In the analog rows the shunt core is extracted from its layout (Magic, capacitance only) and
the other cells are schematics. The two stretch rows, rout and share_stretch, gate nothing,
and share_stretch is missed. The last two rows are the project's own, from the same run's
flow bench.

.. list-table::
   :header-rows: 1
   :widths: 16 34 14 14 22

   * - Row
     - What is judged
     - Limit
     - Worst
     - Where, and from what
   * - vout_12ma
     - Output, 12 mA input, 0 and 10 mA load
     - 1.764 to 1.836 V
     - 1.8132 V
     - tt iin=0.012 iload=0.0; schematic, extracted core
   * - vout_4ma
     - Output, 4 mA input, 2 mA load
     - 1.764 to 1.836 V
     - 1.8105 V
     - slow_cold iin=0.004 iload=0.002; schematic, extracted core
   * - vout_12ma_mismatch
     - Output, 12 mA input, 0 and 10 mA load, mismatch
     - 1.764 to 1.836 V
     - 1.8174 V
     - tt iin=0.012 iload=0.0 sample 6; schematic, extracted core
   * - vout_4ma_mismatch
     - Output, 4 mA input, 2 mA load, mismatch
     - 1.764 to 1.836 V
     - 1.8149 V
     - slow_cold iin=0.004 iload=0.002 sample 6; schematic, extracted core
   * - main_tt
     - Main function: output at 12 mA input, 5 mA load, typical
     - 1.764 to 1.836 V
     - 1.809 V
     - tt iin=0.012 iload=0.005; schematic, extracted core
   * - main_corners
     - Main function: output at the input-current extremes
     - 1.764 to 1.836 V
     - 1.8137 V
     - tt iin=0.016 iload=0.0; schematic, extracted core
   * - input_iv_tt
     - Input voltage against 2.2 V + 100 ohm x Iin, typical
     - -5 to 5 %
     - -1.4155 %
     - tt iin=0.016 iload=0.002; schematic, extracted core
   * - iq
     - Current besides load and shunt, 12 mA input
     - at most 800 uA
     - 695.01 uA
     - tt iin=0.012 iload=0.01; schematic, extracted core
   * - pm_shunt
     - Shunt loop phase margin, 100 pF to 4.7 nF input
     - at least 45 deg
     - 51.675 deg
     - fast_hot iin=0.016 iload=0.002; schematic, extracted core
   * - pm_shunt_full_load
     - Shunt loop phase margin, 10 mA load
     - at least 45 deg
     - 51.136 deg
     - slow_cold iin=0.012 iload=0.01; schematic, extracted core
   * - pm_ldo
     - LDO loop phase margin, 2.2 to 4.7 nF output
     - at least 45 deg
     - 47.999 deg
     - fast_hot iin=0.004 iload=0.0; schematic, extracted core
   * - pm_ldo_full_load
     - LDO loop phase margin, 10 mA load
     - at least 45 deg
     - 47.455 deg
     - slow_cold iin=0.016 iload=0.01; schematic, extracted core
   * - load_step
     - Output deviation, 1 to 9 mA load step, 1 us edges
     - at most 50 mV
     - 45.041 mV
     - fast_hot; schematic, extracted core
   * - startup
     - Output within 2% after input ramp and enable at 20 us
     - at most 50 us
     - 45.538 us
     - fast_hot iload=0.01; schematic, extracted core
   * - bias_startup
     - Bias start-up after the input passes 2.4 V
     - at most 10 us
     - 2.5495 us
     - fast_hot ramp=1e-06; schematic, extracted core
   * - share
     - Current share, two modules on 20 mA, -40 C
     - at most 8 %
     - 5.9037 %
     - slow_cold temp=-40 sample 10; schematic, extracted core
   * - undershunt_trip
     - Under-shunt flag trip point
     - 0.3 to 0.7 mA
     - 0.37708 mA
     - fast_hot iin=0.016; schematic, extracted core
   * - model_vin
     - Model input voltage at 12 mA against the transistors
     - -2 to 2 %
     - -0.0514 %
     - fast_hot; model and transistors, extracted core
   * - logic_bench
     - Logic self-checking bench around the model
     - at most 0
     - 0
     - no corner; RTL in the model
   * - logic_reset
     - Unknown logic outputs after reset in Icarus
     - at most 0
     - 0
     - no corner; RTL in the model
   * - flow_route
     - Routing violations of the logic block
     - at most 0
     - 0
     - one run; routed netlist
   * - flow_setup
     - Worst setup slack, slow and fast corners, 5% derate
     - at least 0 ns
     - 86.126 ns
     - slow corner (ss_n40C_1v28); routed netlist
   * - flow_hold
     - Worst hold slack, slow and fast corners, 5% derate
     - at least 0 ns
     - 0.2033 ns
     - fast corner (ff_n40C_1v95); routed netlist
   * - rout
     - DC output resistance, 1 to 9 mA (stretch)
     - at most 1 ohm
     - 0.52438 ohm
     - tt; schematic, extracted core
   * - share_stretch
     - Current share (stretch)
     - at most 4 %
     - 5.9037 %
     - slow_cold temp=-40 sample 10; schematic, extracted core; missed (stretch)
   * - shutdown_vin
     - Input peak as the pass turns off under load, by EN, a brown-out trip or a persistent under-shunt trip, 16 mA input, 100 pF
     - at most 5.5 V
     - 4.8744 V
     - fast_hot event=2 iin=0.016; schematic, extracted core
   * - startup_4ma_100p
     - Output within 2% after enable at 20 us, 4 mA input, 2 mA load, 100 pF in, 4.7 nF out
     - at most 50 us
     - 44.828 us
     - fast_hot cinput=1e-10 iin=0.004 iload=0.002; schematic, extracted core
   * - us_margin
     - Under-shunt comparator margin of RUS over VREF above the trip, shunt current up to 16 mA
     - at least 150 mV
     - 295.91 mV
     - slow_cold; schematic, extracted core
   * - core_x_error
     - Sense node X against VOFS, shunt loop closed around the drawn core
     - -20 to 20 mV
     - -0.85505 mV
     - fast_hot iin=0.004; extracted core
   * - upset_failures
     - Gate-level upset run on the routed netlist, failed checks
     - at most 0
     - 0
     - no corner; routed netlist
   * - tripped_flops
     - Tripped-state flip-flops in the routed netlist
     - at least 3
     - 3
     - tt; routed netlist

How the plots were made
~~~~~~~~~~~~~~~~~~~~~~~

Every plot below was drawn by ``make datasheet`` at commit c0fac02, and each names its run in
its caption line. ``make datasheet`` runs the simulations with at most two at a time, one
thread each, and then ``tools/datasheet_plots.py``. It took 3 min 35 s on two cores.

The runs marked signoff sim use the configuration ``build/datasheet/datasheet.toml``, which
the script writes. It includes ``signoff/weave_shunt.toml``, so the models, corners and solver
options are those of sign-off, and it adds the benches ``iv`` (``benches/iv.sp``),
``loop_shunt`` and ``loop_ldo``. The last two are copies of ``stab_shunt`` and ``stab_ldo``
that also write each case's loop gain. In these runs the shunt core is extracted from its
layout (Magic, capacitance only) and the other cells are schematics. signoff's own tables
call such runs "on the schematic", since most cells are. The transient runs use
``tools/run_deck.py``, which takes the schematic netlists with the tt models. No plot here
comes from the real-number model, whose figures are in the section Model.

.. list-table::
   :header-rows: 1
   :widths: 20 32 16 32

   * - Plot
     - Bench
     - Netlists
     - Corner and run
   * - Input line
     - ``benches/iv.sp``, line steps
     - extracted core
     - tt, slow_cold, fast_hot; signoff sim
   * - Output against load
     - ``benches/iv.sp``, load steps
     - extracted core
     - tt, slow_cold, fast_hot; signoff sim
   * - Load step
     - ``benches/loadstep.sp``
     - schematic
     - tt; ``tools/run_deck.py``
   * - Start-up
     - ``benches/startup.sp``, 10 mA load
     - schematic
     - tt; ``tools/run_deck.py``
   * - Shunt loop gain
     - ``benches/stab_shunt.sp``
     - extracted core
     - slow_cold; signoff sim
   * - LDO loop gain
     - ``benches/stab_ldo.sp``
     - extracted core
     - slow_cold, fast_hot; signoff sim
   * - Output noise
     - ``benches/noise.sp``
     - schematic
     - tt; ngspice directly

``benches/iv.sp`` runs the analog blocks alone with PASS_EN held high, as the logic would hold
it. It steps the current in 0.5 mA holds of 20 us and reads each point at the end of its hold.
We first tried DC sweeps, but every point fell back on gmin stepping and the load sweep at
fast_hot did not converge. At tt the steps agree with the DC sweep to within 0.2 mV.

Input line
~~~~~~~~~~

.. figure:: datasheet_input_line.png
   :width: 90%

   VIN against line current at 2 mA load (extracted core, signoff sim, c0fac02).

The line's slope follows the poly resistor R3 through the resistor corners, while its offset
stays within 31 mV of 2.2 V. Straight-line fits give 2.172 V + 98.4 ohm x Iin at tt,
2.169 V + 81.3 ohm x Iin at slow_cold and 2.179 V + 117.4 ohm x Iin at fast_hot. At 16 mA,
VIN is 3.747 V at tt, 3.470 V at slow_cold and 4.056 V at fast_hot, which the devices that
load the line must allow for.

Output against load
~~~~~~~~~~~~~~~~~~~

.. figure:: datasheet_output_load.png
   :width: 90%

   VOUT against load at 12 mA in (extracted core, signoff sim, c0fac02).

VOUT falls by 5.2 to 7.9 mV from no load to 10 mA, or 0.52 ohm at slow_cold, 0.62 ohm at tt
and 0.79 ohm at fast_hot end to end. The first 0.5 mA takes a larger share of the fall, from
0.9 mV at slow_cold to 1.6 mV at fast_hot.

Load step
~~~~~~~~~

.. figure:: datasheet_load_step.png
   :width: 90%

   Load step of 1 to 9 mA and back, 1 us edges, 12 mA in, 100 pF in, 2.2 nF out (schematic,
   tt, run_deck.py, c0fac02).

At tt VOUT dips by 29.5 mV as the load rises and overshoots by 35.0 mV as it falls, and it
is back within 1 mV of its new level 5 us after each edge begins. The settled levels,
1.8116 V at 1 mA and 1.8074 V at 9 mA, give 0.52 ohm. VIN falls by 67 mV during the rising
step while the shunt loop hands 8 mA over to the pass device.

Start-up
~~~~~~~~

.. figure:: datasheet_startup.png
   :width: 90%

   Line ramped to 12 mA in 10 us, 4.7 nF on VIN and VOUT, EN at 20 us, 10 mA load (schematic,
   tt, run_deck.py, c0fac02).

RDY rises at 5.9 us, the logic asserts PASS_EN at 21.5 us, 1.5 us after EN, and VOUT stays
within 2% of 1.8 V from 38.2 us on. Note that before RDY, while the bias starts, VOUT rises
to 0.49 V for about 3 us (4.5 to 7.2 us) with the pass device not yet enabled. A load that
must not see this step should be held in reset by the chip's own supervisor on VOUT.

Loop gain
~~~~~~~~~

.. figure:: datasheet_loop_shunt.png
   :width: 90%

   Shunt loop gain at slow_cold, 12 mA in, 10 mA load, the worst point of the row
   pm_shunt_full_load (extracted core, signoff sim, c0fac02).

That run sweeps the input capacitor from 100 pF to 4.7 nF against 2.2 and 4.7 nF on the
output. Its worst case is 330 pF in and 2.2 nF out, with 51.1 deg at 4.68 MHz, and the grey
curves are the other fifteen cases.

.. figure:: datasheet_loop_ldo.png
   :width: 90%

   LDO loop gain at slow_cold, 16 mA in, 10 mA load, and at fast_hot, 4 mA in, no load, the
   worst points of the rows pm_ldo_full_load and pm_ldo (extracted core, signoff sim,
   c0fac02).

At slow_cold with full load the worst case is 100 pF in and 2.2 nF out, with 47.5 deg at
18.0 MHz. At fast_hot with no load it is 4.7 nF out, with 48.0 deg at 150 kHz, and the input
capacitor makes no difference. Note that in the no-load case the phase comes within 9 deg of
-180 deg at 38 kHz, where the loop gain is still 23 dB. A larger output capacitor lowers the
gain there and would move the crossover toward that dip. Nothing above 4.7 nF on VOUT has
been simulated, and the macro should not be given more.

The figures agree with the rows' margins in the CI run of commit 0b1d47d to the last digit,
and the script checks each run's worst case against the margin that the bench itself prints.

Output noise
~~~~~~~~~~~~

.. figure:: datasheet_noise.png
   :width: 90%

   Output noise density at 12 mA in and 5 mA load, tt, a .noise estimate (schematic,
   ``benches/noise.sp``, c0fac02).

This figure is an estimate from ngspice's small-signal .noise analysis. ngspice has no
periodic noise analysis, and the logic is clocked, so the run holds PASS_EN high and leaves
the logic and its 1 MHz clock out. Clock feedthrough and any noise that the clock folds down
are therefore not in it. The load is a noiseless current source, and VREF and VOFS are ideal
sources behind 1 kohm, as in the benches.

=======================  =================  ======================
Band                     All sources        The macro's devices
=======================  =================  ======================
10 Hz to 100 kHz         23.2 uV rms        23.1 uV rms
10 Hz to 10 MHz          58.3 uV rms        56.6 uV rms
=======================  =================  ======================

The density is 1.17 uV/rtHz at 10 Hz, 79 nV/rtHz at 10 kHz, 57 nV/rtHz at 100 kHz and
14 nV/rtHz at 10 MHz. Most of it comes from the LDO: the flicker and thermal noise of the
OTA's input pair and mirror, and the thermal noise of the feedback divider's top resistors.
The 1 kohm behind VREF adds 13.9 uV rms over the wide band. The noise of the reference itself
is the integrator's, and it appears at VOUT multiplied by 1.5 within the LDO's bandwidth.

The run needs three things to be trusted, and each was checked:

- ngspice in this build refuses .noise with KLU, so ``benches/noise.sp`` brings its own models
  and options and runs outside signoff with the sparse solver.
- The kit's res_high_po makes thermal noise in ngspice. One resistor alone at 1 uA gives
  0.9999 of 4kTR at 10 kHz. res_xhigh_po gives only 0.0005 of 4kTR, because its body is a
  voltage-dependent resistance, which ngspice treats as noiseless, and only its heads make
  noise. The macro uses res_high_po alone, so its resistors are counted.
- The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so .noise reads low, or
  nan where the sum goes below zero. In this state exactly one such generator is negative:
  the drain noise of xbias.xmi4n, the pull-down of the inverter that drives RDYB. Its share
  is about 3e-17 of the total, and the script leaves it out and names it.

Model
~~~~~

The real-number model (``model/weave_shunt_model.sv``) follows the equations of the input
line, the output and the shutdown, with the project's undershunt_filter inside it. The model
bench takes every parameter from block simulations at its corner and then compares the
model's VIN with the whole analog part's at 12 mA and 5 mA load (the row model_vin). These
are the parameters from the model bench of commit 3018245 (``make model-records``), with the
core extracted:

==============================  ========  =========  ========
Parameter                       tt        slow_cold  fast_hot
==============================  ========  =========  ========
R3 (kohm)                       10.00     8.26       11.96
Shunt sense ratio               100.4     100.3      100.4
Pass sense ratio                99.76     100.3      99.22
X (V)                           2.1993    2.1995     2.1989
Iq at 3.4 V (uA)                359       456        276
Iq slope (uA/V)                 12.5      22.5       9.4
VOUT at no load (V)             1.8133    1.8131     1.8136
Output resistance (ohm)         0.62      0.52       0.77
Dropout at 5 mA (mV)            77        78         78
Under-shunt trip (mA)           0.477     0.598      0.387
Under-shunt release (mA)        0.566     0.699      0.464
RDY falls below (V)             2.03      1.68       2.18
VIN at 12 mA, model (V)         3.3471    3.1394     3.5811
VIN at 12 mA, transistors (V)   3.3476    3.1386     3.5829
==============================  ========  =========  ========

The model's records, the I-V line from 0 to 20 mA and PERSIST from 1 to 63 against the time
to trip, are in the document Model records. Every PERSIST setting trips after PERSIST + 3
clock cycles at each corner.

Logic block
~~~~~~~~~~~

undershunt_filter goes through the stock OpenROAD flow for sky130hd (``flow/run.sh``) with a
1 MHz clock, timed at ss_n40C_1v28 and ff_n40C_1v95 with a 5% derate. The routed netlist
keeps the three copies of the tripped state as sky130_fd_sc_hd__dfbbp_1 cells, and the upset
run forces each copy's output for one cycle, untripped and tripped, with PASS_EN and TRIPPED
unchanged. The figures are in the specification table (rows flow_route, flow_setup and
flow_hold), and the logic's testbench and reset test around the model are the rows
logic_bench and logic_reset.

Layout of the core
~~~~~~~~~~~~~~~~~~

.. figure:: shunt_core_layout.png
   :width: 60%

   The drawn shunt core (shunt amplifier, its compensation and the sense node), drawn by
   ``layout/shunt_core.tcl`` and pictured by ``make layout-png`` at commit 2e97ec1.

In the CI run of commit 0b1d47d the core is clean in KLayout's DRC deck and in Magic's full
rules, matches its schematic in netgen, and meets its row core_x_error on the extracted
netlist.

Runs not made
-------------

- Periodic noise. ngspice has no periodic steady-state noise analysis, so the effect of the
  1 MHz clock on the output noise is not simulated.
- Noise anywhere but tt, 12 mA in and 5 mA load, and noise of the extracted core. Only the
  point that the figure is quoted at was run, and the run outside signoff has the schematic
  netlists only.
- Plots of the load step and start-up at slow_cold and fast_hot, and on the extracted core.
  ``tools/run_deck.py`` takes the tt models only. The rows' worst values over the corners
  stand in the specification table.
- The parallel slice. The four-module slice with sequenced start-up is not built, and only
  the two-module share bench exists.
- Crossed corners. They are a make target outside CI (``make crossings``), recorded in the
  document Crossed corners, and they are not plotted here.
- The model's records at more than the three sign-off corners, or with mismatch. The model
  takes its parameters from nominal block runs at tt, slow_cold and fast_hot only.
- Mismatch. Every plot uses nominal devices, and only the specification table carries the
  mismatch rows.
- Capacitance outside 100 pF to 4.7 nF on VIN and 2.2 to 4.7 nF on VOUT.
- A gate-level simulation of the logic with the routed parasitics, and any check of the
  routed logic block's layout beyond the router's own count of violations. The upset run uses
  the routed netlist with the kit's functional cell models and unit delays.
- The DC current into VREF and VOFS anywhere but tt and 12 mA, and their capacitance by
  simulation. The capacitance in Reference inputs is an estimate from the device sizes.
- The step-convergence proof of the transient benches at the present cells. The last one
  predates the LDO change of the design notes, Mirror output at the ceiling.
- The model against the transistors anywhere but 12 mA. The row model_vin compares them at
  12 mA and 5 mA load at each corner, and the model's I-V line elsewhere is the model's alone.
