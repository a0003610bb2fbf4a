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

PG tells the chip that VOUT is up. A comparator on VIN reads VOUT through a divider of its own
against VREF and asserts PG when VOUT rises through 1.71 V (95%). Once VOUT is past that
threshold a resistor is switched into the divider, and PG stays high until VOUT falls under
about 1.69 V, so the hysteresis is a ratio of resistors.
PG is gated with PASS_EN, so it is low whenever the pass device is off, whatever VOUT reads.
The cell draws 3.6 to 6.8 uA. It reads neither the LDO's divider, which the shutdown switch
holds at 1.6 V while the module is off, nor anything before VDDL is up: below about 0.6 V of
VDDL PG follows roughly 40% of it.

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
PG            output     VDDL          power good: asserted as VOUT rises through
                                       1.71 V, released under about 1.69 V, low
                                       while the pass is off
RDY           output     VDDL          bias ready
VDDL          output     1.3 to 1.8 V  the macro's logic supply, brought out for the
                                       slice's sequencer
============  =========  ============  ==============================================

VDDL is the macro's own logic supply, taken from VIN by a follower. In the dc bench at 4 mA in
and 2 mA load it sits near 1.40 V at slow_cold, 1.55 V at tt and 1.73 V at fast_hot (CI run of
commit 6562894; design notes, VDDL edges), so US, TRIPPED, PG and RDY must be level-shifted or
read by a comparator where the chip's logic runs at 1.8 V. VDDL can feed only a small load, such as the slice's sequencer.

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

The LDO loop is only conditionally stable with no load. Below its crossover two poles near 20
kHz take the phase to within 7.5 deg of -180 deg at fast_hot, 4 mA in and 4.7 nF (10.8 and 15.1
deg at 12 and 16 mA, 14.6 deg at tt and 23.8 deg at slow_cold with 4 mA), where the loop gain
is still 30 to 35 dB. The margin at the crossover itself is at least 65.6 deg with no load. The
project's row pm_ldo_below_crossover asks for 30 deg at fast_hot and stands in
``signoff/pending``. These figures come from the CI run of commit 6562894 (extracted core,
other blocks schematic). The load step, start-up and shutdown rows are met at every corner, but
no run releases the load to zero at fast_hot. VOUT's capacitor must stay at 4.7 nF or less,
because a larger one moves the crossover toward the dip.

At fs with no load, outside the sign-off corners, VOUT is above its limit at 12 and 16 mA in,
at 27 C (1.843 and 1.852 V) and at 105 C (1.859 and 1.872 V). With 2 mA of load it holds (1.823
V at 16 mA, 27 C). At 16 mA, 27 C and no load the OTA output sits only 92 mV under VIN, against
the 110 mV that the design budgets for the mirror output (``make crossings`` and ``signoff
sim`` dc, see the document Crossed corners).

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
power_good             comparator on its own VOUT divider, gated   schematic
                       with PASS_EN
undershunt_filter      persistence filter and shutdown latch       synthesised sky130_fd_sc_hd
                                                                   cells as transistors; routed
                                                                   by the stock flow for timing
slice_sequencer        start sequence of the four-module slice     as undershunt_filter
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

Four-module slice
-----------------

The slice (``spice/weave_shunt_slice.spice``) puts four modules on one current line. VIN, VOFS
and VREF are shared, and each module regulates a 1.8 V domain of its own, VOUT0 to VOUT3. The
line sees four resistive inputs in parallel, VIN = 2.2 V + 25 ohm x Iline, for 16 to 64 mA.
Each module takes the line through its own strap on metal 5 and senses only its own pass and
shunt current, so each carries a quarter of the line whatever its domain draws. A sequencer
(slice_sequencer, synthesised like undershunt_filter) runs on module 0's VDDL and drives the
four module EN pins.

=============  =========  ============  =============================================
Port           Direction  Domain        Function
=============  =========  ============  =============================================
VIN            power in   line          the shared current-fed input
VSS, VSSP      ground     0 V           as for one module
VREF, VOFS     input      analog        shared by the four modules
CLK            input      1.8 V logic   1 MHz, to the four filters and the sequencer
EN             input      1.8 V logic   enable and reset of the slice, low until the
                                        line carries its final current
MODE           input      1.8 V logic   0 sequenced, 1 all domains at once
PERSIST[5:0]   input      1.8 V logic   shared by the four filters
VOUT0 to 3     power out  1.8 V         the four domains
PG0 to 3       output     VDDL          each module's power good
TRIPPED0 to 3  output     VDDL          each module's latched shutdown
DONE           output     VDDL0         every domain has come up
FAULT          output     VDDL0         a domain missed its PG, or a module tripped
=============  =========  ============  =============================================

Start modes
~~~~~~~~~~~

Both modes wait, after EN rises, until every RDY is high and every US low. In MODE 0 the
sequencer then enables domain 0, and each later domain 8 clock cycles after the previous
domain's PG. In MODE 1 it enables all four together, as the enabled start mode of the
Electron-Ion Collider shunt-LDO does (Sedgwick et al., A Shunt-LDO for the Electron Ion
Collider in a 110nm CMOS process, Section 3). MODE is read once, on the edge that enables the
first domain. A PG still low 127 cycles after its own enable raises FAULT and stops the
sequence, and the domains already up stay on. A module that trips latches itself off, and the
sequencer raises FAULT while any TRIPPED is high but leaves the EN pins as they are. DONE rises
once the last domain has PG and stays high until EN falls. EN low disables every domain and
clears the sequencer at once, without a clock, and EN low at power-up is its reset. DONE and
FAULT are defined only while EN is high: with EN low, as VDDL0 comes up, FAULT can follow it
part of the way (0.651 V at 1.40 us, VDDL0 at 1.0 V, in the slice_start run at slow_cold, 48 mA,
of the CI run of commit 4a5180e, whose sequencer had one synchroniser for the trip), so a host
reads them only after raising EN.

The wait for RDY and US is a guard, not a line detector. RDY rises with a fraction of a
milliampere on the line, and US releases at about 4 mA for four modules, far below what four
soft starts draw (Design review, DR27 and RV7). EN must therefore stay low until the line
carries its final current, as for one module.

.. figure:: datasheet_slice_start.png
   :width: 90%

   Sequenced start of the slice, 48 mA line ramped in 10 us, EN at 12 us, domain loads 8, 5,
   2 and 0 mA, 4.7 nF on VIN and on each domain, tt (schematic cells, extracted core).

In the run behind the figure (the slice_start run of ``make datasheet`` at tt, commit 6562894,
schematic cells with the extracted core), domain 0 is enabled at 14.5 us, 2.5 us after EN, and
each domain's PG follows its enable by 18.5 to 18.6 us. The next enable comes 7.4 to 7.5 us
after each PG, and DONE rises at 113.5 us. Every domain is within 2% at most 18.7 us after its
own enable, and the domains already up stay within 0.73% while a later one starts. In the CI
run of the same commit DONE rises at 93.5 us at slow_cold and 138.5 us at fast_hot, and at
89.5 us with 16 mA at slow_cold, so the whole sequence stays well under 250 us. With MODE 1 the
four domains come up together and DONE rises at 35.5 us at tt.

Domain load
~~~~~~~~~~~

Because each module carries a quarter of the line, a domain can draw only what its module's
share leaves after the module's quiescent current and the under-shunt trip current. In the
worst mismatch sample that is about 0.92 x Iline/4 - 1.5 mA (Design review, RV5, whose 1.4 mA
predates the LDO's 140 uA tail and its 65 uA more quiescent current):

==============  ======================
Line current    Largest domain load
==============  ======================
16 mA           2.2 mA
32 mA           5.9 mA
48 mA           9.5 mA
50 mA and up    10 mA
==============  ======================

A domain that draws more starves its own shunt, and its module trips once US has persisted
past blanking, whatever the other domains draw.

Results
-------

Specification
~~~~~~~~~~~~~

Every row of the specification is listed below with its limit and its worst figure over the
corners, load points and mismatch samples that the row names, from the CI run of commit
6562894 (``signoff run`` of ``signoff/shunt_core.toml``, SIGNOFF PASS, and of
``signoff/weave_shunt.toml``, SIGNOFF OPEN with pm_ldo_below_crossover pending).
In the analog rows the shunt core is extracted from its layout (Magic, capacitance only) and
the other cells are schematics. The two stretch rows, rout and share_stretch, gate nothing,
and both are met. The rows after share_stretch are the project's own, from the same run. The
rows of the power-good cell, the sequencer and the slice are in the next section.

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
     - 1.8146 V
     - tt iin=0.012 iload=0.0; schematic, extracted core
   * - vout_4ma
     - Output, 4 mA input, 2 mA load
     - 1.764 to 1.836 V
     - 1.8124 V
     - slow_cold iin=0.004 iload=0.002; schematic, extracted core
   * - vout_12ma_mismatch
     - Output, 12 mA input, 0 and 10 mA load, mismatch
     - 1.764 to 1.836 V
     - 1.8192 V
     - tt iin=0.012 iload=0.0 sample 7; schematic, extracted core
   * - vout_4ma_mismatch
     - Output, 4 mA input, 2 mA load, mismatch
     - 1.764 to 1.836 V
     - 1.8169 V
     - slow_cold iin=0.004 iload=0.002 sample 7; schematic, extracted core
   * - main_tt
     - Main function: output at 12 mA input, 5 mA load, typical
     - 1.764 to 1.836 V
     - 1.8107 V
     - tt iin=0.012 iload=0.005; schematic, extracted core
   * - main_corners
     - Main function: output at the input-current extremes
     - 1.764 to 1.836 V
     - 1.8151 V
     - tt iin=0.016 iload=0.0; schematic, extracted core
   * - input_iv_tt
     - Input voltage against 2.2 V + 100 ohm x Iin, typical
     - -5 to 5 %
     - -1.6158 %
     - tt iin=0.016 iload=0.002; schematic, extracted core
   * - iq
     - Current besides load and shunt, 12 mA input
     - at most 800 uA
     - 786.99 uA
     - tt iin=0.012 iload=0.0; schematic, extracted core
   * - pm_shunt
     - Shunt loop phase margin, 100 pF to 4.7 nF input
     - at least 45 deg
     - 50.5 deg
     - slow_cold iin=0.004 iload=0.002; schematic, extracted core
   * - pm_shunt_full_load
     - Shunt loop phase margin, 10 mA load
     - at least 45 deg
     - 49.806 deg
     - slow_cold iin=0.012 iload=0.01; schematic, extracted core
   * - pm_ldo
     - LDO loop phase margin, 2.2 to 4.7 nF output
     - at least 45 deg
     - 60.13 deg
     - slow_cold iin=0.004 iload=0.002; schematic, extracted core
   * - pm_ldo_full_load
     - LDO loop phase margin, 10 mA load
     - at least 45 deg
     - 55.831 deg
     - slow_cold iin=0.016 iload=0.01; schematic, extracted core
   * - load_step
     - Output deviation, 1 to 9 mA load step, 1 us edges
     - at most 50 mV
     - 44.874 mV
     - fast_hot; schematic, extracted core
   * - startup
     - Output within 2% after input ramp and enable at 20 us
     - at most 50 us
     - 44.977 us
     - fast_hot iload=0.01; schematic, extracted core
   * - bias_startup
     - Bias start-up after the input passes 2.4 V
     - at most 10 us
     - 2.5509 us
     - fast_hot ramp=1e-06; schematic, extracted core
   * - share
     - Current share, two modules on 20 mA, -40 C
     - at most 8 %
     - 3.7342 %
     - slow_cold temp=-40 sample 10; schematic, extracted core
   * - undershunt_trip
     - Under-shunt flag trip point
     - 0.3 to 0.7 mA
     - 0.37711 mA
     - fast_hot iin=0.016; schematic, extracted core
   * - model_vin
     - Model input voltage at 12 mA against the transistors
     - -2 to 2 %
     - -0.0289 %
     - fast_hot; model and transistors, extracted core
   * - logic_bench
     - Logic self-checking bench around the model
     - at most 0
     - 0
     - tt; RTL in the model
   * - logic_reset
     - Unknown logic outputs after reset in Icarus
     - at most 0
     - 0
     - tt; RTL in the model
   * - flow_route
     - Routing violations of the logic block
     - at most 0
     - 0
     - tt; routed netlist
   * - flow_setup
     - Worst setup slack, slow and fast corners, 5% derate
     - at least 0 ns
     - 86.126 ns
     - tt; routed netlist
   * - flow_hold
     - Worst hold slack, slow and fast corners, 5% derate
     - at least 0 ns
     - 0.2033 ns
     - tt; routed netlist
   * - rout
     - DC output resistance, 1 to 9 mA (stretch)
     - at most 1 ohm
     - 0.58563 ohm
     - tt; schematic, extracted core
   * - share_stretch
     - Current share (stretch)
     - at most 4 %
     - 3.7342 %
     - slow_cold temp=-40 sample 10; schematic, extracted core; met (stretch)
   * - shutdown_vin
     - Input peak as the pass turns off under load, by EN, a brown-out trip or a persistent under-shunt trip, 16 mA input, 100 pF
     - at most 5.5 V
     - 5.1532 V
     - fast_hot event=2 iin=0.016; schematic, extracted core
   * - startup_4ma_100p
     - Output within 2% after enable at 20 us, 4 mA input, 2 mA load, 100 pF in, 4.7 nF out
     - at most 50 us
     - 44.286 us
     - fast_hot cinput=1e-10 iin=0.004 iload=0.002; schematic, extracted core
   * - us_margin
     - Under-shunt comparator margin of RUS over VREF above the trip, shunt current up to 16 mA
     - at least 150 mV
     - 297.18 mV
     - slow_cold; schematic, extracted core
   * - core_x_error
     - Sense node X against VOFS, shunt loop closed around the drawn core
     - -20 to 20 mV
     - -0.88651 mV
     - fast_hot iin=0.004; extracted core
   * - upset_failures
     - Gate-level upset run on the routed netlist, failed checks
     - at most 0
     - 0
     - tt; routed netlist
   * - tripped_flops
     - Tripped-state flip-flops in the routed netlist
     - at least 3
     - 3
     - tt; routed netlist
   * - vout_peak_dc
     - Output peak from power-up to settled DC
     - at most 1.9 V
     - 1.8151 V
     - tt iin=0.016 iload=0.0; schematic, extracted core
   * - vout_peak_dc_12ma_mismatch
     - Output peak from power-up, 12 mA input, 0 and 10 mA load, mismatch
     - at most 1.9 V
     - 1.8192 V
     - tt iin=0.012 iload=0.0 sample 7; schematic, extracted core
   * - vout_peak_dc_4ma_mismatch
     - Output peak from power-up, 4 mA input, 2 mA load, mismatch
     - at most 1.9 V
     - 1.8169 V
     - slow_cold iin=0.004 iload=0.002 sample 7; schematic, extracted core
   * - vout_peak_startup
     - Output peak in the start-up run
     - at most 1.9 V
     - 1.8146 V
     - tt iload=0.0; schematic, extracted core
   * - vin_min_dc
     - Least input voltage after enable, power-up to settled DC
     - at least 2.2 V
     - 2.4191 V
     - slow_cold iin=0.004 iload=0.002; schematic, extracted core
   * - vin_min_dc_12ma_mismatch
     - Least input voltage after enable, 12 mA input, 0 and 10 mA load, mismatch
     - at least 2.2 V
     - 3.0092 V
     - slow_cold iin=0.012 iload=0.01 sample 7; schematic, extracted core
   * - vin_min_dc_4ma_mismatch
     - Least input voltage after enable, 4 mA input, 2 mA load, mismatch
     - at least 2.2 V
     - 2.4067 V
     - slow_cold iin=0.004 iload=0.002 sample 3; schematic, extracted core
   * - vin_min_startup
     - Least input voltage after enable in the start-up run
     - at least 2.2 V
     - 3.0305 V
     - slow_cold iload=0.01; schematic, extracted core
   * - vout_before_enable
     - Output before enable in the start-up run
     - at most 0.1 V
     - 0.0057777 V
     - fast_hot iload=0.0; schematic, extracted core
   * - pm_ldo_full_load_cold
     - LDO loop phase margin, 10 mA load, at -40 and 27 C
     - at least 45 deg
     - 47.893 deg
     - fast_hot iin=0.016 iload=0.01 temp=-40; schematic, extracted core
   * - pm_ldo_below_crossover
     - LDO loop, least phase margin below crossover wherever the loop gain is above 0 dB, no load
     - at least 30 deg
     - 7.537 deg, missed and pending
     - fast_hot iin=0.004 iload=0.0; schematic, extracted core
   * - core_vin_line
     - Input voltage against 2.2 V + 100 ohm x Iin, shunt loop closed around the core, typical
     - -5 to 5 %
     - -1.5936 %
     - tt iin=0.016; extracted core

Power good, sequencer and slice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rows of the power-good cell, the sequencer and the slice below come from the same CI run
of commit 6562894. The power-good cell and the slice run on schematic cells with the extracted
core.

=======================  =====================================  ============  ==================
Row                      What is judged                         Limit         Worst
=======================  =====================================  ============  ==================
pg_rise                  rising threshold, eight samples a      1.69 to       1.7205 V,
                         corner                                 1.73 V        fast_hot
pg_rise_in_band          rising threshold under the output's    at most       1.7205 V
                         lower limit                            1.764 V
pg_hysteresis            rising less falling threshold          10 to 40 mV   26.87 mV (least
                                                                              23.51 mV)
pg_off                   PG with PASS_EN low, VOUT at 1.8 V     within 0.1 V  0.2 mV
slice_logic_bench        sequencer testbench failures           0             0
slice_logic_reset        unknown outputs after reset            0             0
slice_flow_route         routing violations of the sequencer    0             0
slice_flow_setup         setup slack, both corners, 5% derate   at least 0    88.42 ns
slice_flow_hold          hold slack, both corners, 5% derate    at least 0    0.205 ns
slice_start_settle       each domain within 2% after its        at most       25.93 us,
                         enable, MODE 0, 48 mA                  50 us         fast_hot
slice_start_held         domains already up while a later one   at most 2%    0.755%, slow_cold
                         starts
slice_start_vin          input peak                             at most       3.596 V, fast_hot
                                                                5.5 V
slice_start_settle_16ma  as slice_start_settle, 16 mA, 2 mA     at most       12.94 us,
                         on each domain                         50 us         slow_cold
slice_start_together     every domain at the end, MODE 1, and   within 2%,    0.810%, tt, none
                         no module tripped (the rows ending     none          tripped
                         in vout and tripped)
slice_share              each module's input current against    within 8%     3.740% (slow_cold,
                         a quarter of 48 mA, ten samples                      sample 4; 1.43 to
                                                                              3.74%)
slice_line               VIN against 2.2 V + 25 ohm x Iline     within 5%     -1.578% at 16 mA
=======================  =====================================  ============  ==================

How the plots were made
~~~~~~~~~~~~~~~~~~~~~~~

Every plot below, and the slice's timing diagram in Four-module slice, was drawn by ``make
datasheet`` at commit 6562894, and each names its run in its caption line. ``make datasheet``
runs the simulations with at most two at a time, one thread each, and then
``tools/datasheet_plots.py``. It ran beside other jobs and was not timed.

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

   VIN against line current at 2 mA load (extracted core, signoff sim, 6562894).

The line's slope follows the poly resistor R3 through the resistor corners, while its offset
stays within 38 mV of 2.2 V. Straight-line fits give 2.165 V + 98.4 ohm x Iin at tt,
2.162 V + 81.2 ohm x Iin at slow_cold and 2.171 V + 117.4 ohm x Iin at fast_hot. At 16 mA,
VIN is 3.739 V at tt, 3.462 V at slow_cold and 4.048 V at fast_hot, which the devices that
load the line must allow for.

Output against load
~~~~~~~~~~~~~~~~~~~

.. figure:: datasheet_output_load.png
   :width: 90%

   VOUT against load at 12 mA in (extracted core, signoff sim, 6562894).

VOUT falls by 5.4 to 7.3 mV from no load to 10 mA, or 0.54 ohm at slow_cold, 0.62 ohm at tt
and 0.73 ohm at fast_hot end to end. Over the first 2 mA the fictive load hands its current
over to the load, so the pass current changes less there than the load.

Load step
~~~~~~~~~

.. figure:: datasheet_load_step.png
   :width: 90%

   Load step of 1 to 9 mA and back, 1 us edges, 12 mA in, 100 pF in, 2.2 nF out (schematic,
   tt, run_deck.py, 6562894).

At tt VOUT dips by 28.4 mV as the load rises and overshoots by 35.6 mV as it falls, each
against its level before the edge, and it is back within 1 mV of its new level 4.2 us after
each edge begins. The settled levels, 1.8135 V at 1 mA and 1.8088 V at 9 mA, give 0.59 ohm.
VIN falls by 70 mV during the rising step while the shunt loop hands 8 mA over to the pass
device.

Start-up
~~~~~~~~

.. figure:: datasheet_startup.png
   :width: 90%

   Line ramped to 12 mA in 10 us, 4.7 nF on VIN and VOUT, EN at 20 us, 10 mA load (schematic,
   tt, run_deck.py, 6562894).

RDY rises at 5.8 us, the logic asserts PASS_EN at 21.5 us, 1.5 us after EN, and VOUT stays
within 2% of 1.8 V from 38.2 us on, without overshoot. Before EN VOUT stays under 2 mV,
because the LDO's OTA is held off until PASS_EN rises.

Loop gain
~~~~~~~~~

.. figure:: datasheet_loop_shunt.png
   :width: 90%

   Shunt loop gain at slow_cold, 12 mA in, 10 mA load, the worst point of the row
   pm_shunt_full_load (extracted core, signoff sim, 6562894).

That run sweeps the input capacitor from 100 pF to 4.7 nF against 2.2 and 4.7 nF on the
output. Its worst case has 49.8 deg at 4.40 MHz, and the grey curves are the other fifteen
cases.

.. figure:: datasheet_loop_ldo.png
   :width: 90%

   LDO loop gain at slow_cold, 16 mA in, 10 mA load, and at fast_hot, 4 mA in, no load, the
   worst points of the rows pm_ldo_full_load and pm_ldo (extracted core, signoff sim,
   6562894).

At slow_cold with full load the worst case has 55.8 deg at 15.5 MHz. At fast_hot with no
load it has 65.6 deg at 489 kHz, but below that crossover the phase comes within 7.5 deg of
-180 deg while the loop gain is still about 30 dB (see Known limitations). A larger output
capacitor would move the crossover toward that dip. Nothing above 4.7 nF on VOUT has been
simulated, and the macro should not be given more.

The figures agree with the margins that the CI run of commit 6562894 gives at the same
points (49.806, 55.832 and 65.628 deg), and the script checks each run's worst case against
the margin that the bench itself prints.

Output noise
~~~~~~~~~~~~

.. figure:: datasheet_noise.png
   :width: 90%

   Output noise density at 12 mA in and 5 mA load, tt, a .noise estimate (schematic,
   ``benches/noise.sp``, 6562894).

This figure is an estimate from ngspice's small-signal .noise analysis. ngspice has no
periodic noise analysis, and the logic is clocked, so the run holds PASS_EN high and leaves
the logic and its 1 MHz clock out. Clock feedthrough and any noise that the clock folds down
are therefore not in it. The load is a noiseless current source, and VREF and VOFS are ideal
sources behind 1 kohm, as in the benches.

=======================  =================  ======================
Band                     All sources        The macro's devices
=======================  =================  ======================
10 Hz to 100 kHz         23.9 uV rms        23.9 uV rms
10 Hz to 10 MHz          54.6 uV rms        52.9 uV rms
=======================  =================  ======================

The density is 1.28 uV/rtHz at 10 Hz, 82 nV/rtHz at 10 kHz, 57 nV/rtHz at 100 kHz and
11 nV/rtHz at 10 MHz. Most of it comes from the LDO: the flicker and thermal noise of the
OTA's input pair and mirror, and the thermal noise of the feedback divider's top resistors.
The 1 kohm behind VREF adds 13.6 uV rms over the wide band. The noise of the reference itself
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
are the parameters from the model bench of commit 6562894 (``make model-records``), with the
core extracted:

==============================  ========  =========  ========
Parameter                       tt        slow_cold  fast_hot
==============================  ========  =========  ========
R3 (kohm)                       10.05     8.29       12.04
Shunt sense ratio               100.4     100.3      100.4
Pass sense ratio                102.4     103.7      101.3
X (V)                           2.1993    2.1995     2.1989
Iq at 3.4 V (uA)                672       866        518
Iq slope (uA/V)                 62.3      68.7       71.9
VOUT at no load (V)             1.8147    1.8148     1.8142
Output resistance (ohm)         0.62      0.54       0.72
Dropout at 5 mA (mV)            77        79         80
Under-shunt trip (mA)           0.477     0.598      0.387
Under-shunt release (mA)        0.566     0.699      0.464
RDY falls below (V)             1.98      1.68       1.93
VIN at 12 mA, model (V)         3.3392    3.1317     3.5731
VIN at 12 mA, transistors (V)   3.3393    3.1309     3.5742
==============================  ========  =========  ========

The model's PG follows two more parameters, VPG_RISE_V and VPG_FALL_V, which the model bench
takes from a ramp of the power-good cell alone (``benches/model/power_good.sp``). In the model
bench of commit 4b9c8c7 (``signoff sim`` model, schematic) they are 1.7171 and 1.6904 V at tt,
and the rising threshold is 1.7155 V at slow_cold and 1.7191 V at fast_hot.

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
logic_bench and logic_reset. slice_sequencer goes through the same flow and corners (rows
slice_flow_route, slice_flow_setup and slice_flow_hold) and maps to 54 flip-flops, 2228
transistors in the slice's simulations. Its testbench runs it around four models in both
modes, with a domain that never reaches PG, EN falling mid-sequence, the clock stopped and a
module that trips after the sequence (row slice_logic_bench), and its reset test fails on any
unknown output after EN low (row slice_logic_reset).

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
  The datasheet target runs ``tools/run_deck.py`` at its default corner, tt, although it can
  take any sign-off corner. The rows' worst values over the corners stand in the
  specification table.
- The slice on a 1 ms line ramp, since EN must stay low until the line carries its final
  current. The slice's start at 16 mA anywhere but slow_cold, in MODE 1 anywhere but tt, its
  share anywhere but tt and slow_cold at -40 C, and its input line anywhere but tt. A
  sequence that ends in FAULT is run only in the logic testbench around the model, not on the
  transistors.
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
- A load released to zero at fast_hot, where the LDO's no-load phase dip is deepest.
- The model against the transistors anywhere but 12 mA. The row model_vin compares them at
  12 mA and 5 mA load at each corner, and the model's I-V line elsewhere is the model's alone.
