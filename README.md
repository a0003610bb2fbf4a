# weave-shunt

weave-shunt is a shunt-LDO regulator macro in SKY130 for a sensor-node chip on a 4 to 16 mA
series current line. Its input looks like a resistor, VIN = 2.2 V + 100 ohm x Iin, so modules
can be paralleled on one line, and it regulates a 1.8 V output for loads of 0 to 10 mA. The
input current that the load does not take is burned in a cascoded, source-degenerated shunt
device. The shunt loop is stabilised by cascode compensation: two equal MIM capacitors run
from VIN into the sources of the shunt amplifier's output cascodes, which keeps the loop stable
from 100 pF to 4.7 nF on the input. An under-shunt comparator and a persistence filter with a
triplicated latch switch the output off when the load takes too much of the line current.

```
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
```

## Results

Every figure below comes from the `signoff run` that `.ci/run` made in a clean clone of commit
6562894, which ended in SIGNOFF PASS for the drawn core and SIGNOFF OPEN for the regulator,
whose one failing row stands in `signoff/pending`. The regulator's rows simulate the drawn core
as extracted from its layout (Magic, capacitance only) and the other cells as schematics, over
the tt, slow_cold and fast_hot corners and the fixed-seed mismatch samples that each row asks
for. signoff's own table calls such runs "on the schematic", since most cells are. The model
row compares the real-number model, with parameters from block runs at each corner, against
the transistors at 12 mA. The logic rows come from Icarus runs of the RTL inside the model, and
the flow rows from the stock OpenROAD flow's routed netlist. The rows up to the flow's hold
slack are the specification's, the next two its stretch rows, which gate nothing, and the rest
are the project's own: the four-module slice, the shutdown, start-up and comparator rows, the
upset run, the power-up peaks and dips, the LDO's margin at -40 and 27 C, its margin below
crossover, the power-good cell and the slice's sequencer.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output, 12 mA input, 0 and 10 mA load | at least 1.764, at most 1.836 | 1.8146 | V | tt iin=0.012 iload=0.0 | 1.8055 | 1.8146 | met on the schematic |
| Output, 4 mA input, 2 mA load | at least 1.764, at most 1.836 | 1.8124 | V | slow_cold iin=0.004 iload=0.002 | 1.8102 | 1.8124 | met on the schematic |
| Output, 12 mA input, 0 and 10 mA load, mismatch | at least 1.764, at most 1.836 | 1.8192 | V | tt iin=0.012 iload=0.0 sample 7 | 1.8009 | 1.8192 | met on the schematic |
| Output, 4 mA input, 2 mA load, mismatch | at least 1.764, at most 1.836 | 1.8169 | V | slow_cold iin=0.004 iload=0.002 sample 7 | 1.8065 | 1.8169 | met on the schematic |
| Main function: output at 12 mA input, 5 mA load, typical | at least 1.764, at most 1.836 | 1.8107 | V | tt iin=0.012 iload=0.005 | 1.8107 | 1.8107 | met on the schematic |
| Main function: output at the input-current extremes | at least 1.764, at most 1.836 | 1.8151 | V | tt iin=0.016 iload=0.0 | 1.8102 | 1.8151 | met on the schematic |
| Input voltage against 2.2 V + 100 ohm x Iin, typical | at least -5, at most 5 | -1.6158 | % | tt iin=0.016 iload=0.002 | -1.6158 | -1.5912 | met on the schematic |
| Current besides load and shunt, 12 mA input | at most 800 | 786.99 | uA | tt iin=0.012 iload=0.0 | 779.99 | 786.99 | met on the schematic |
| Shunt loop phase margin, 100 pF to 4.7 nF input | at least 45 | 50.5 | deg | slow_cold iin=0.004 iload=0.002 | 50.5 | 57.873 | met on the schematic |
| Shunt loop phase margin, 10 mA load | at least 45 | 49.806 | deg | slow_cold iin=0.012 iload=0.01 | 49.806 | 54.084 | met on the schematic |
| LDO loop phase margin, 2.2 to 4.7 nF output | at least 45 | 60.13 | deg | slow_cold iin=0.004 iload=0.002 | 60.13 | 67.743 | met on the schematic |
| LDO loop phase margin, 10 mA load | at least 45 | 55.831 | deg | slow_cold iin=0.016 iload=0.01 | 55.831 | 63.207 | met on the schematic |
| Output deviation, 1 to 9 mA load step, 1 us edges | at most 50 | 44.874 | mV | fast_hot | 27.395 | 44.874 | met on the schematic |
| Output within 2% after input ramp and enable at 20 us | at most 50 | 44.977 | us | fast_hot iload=0.01 | 32.909 | 44.977 | met on the schematic |
| Bias start-up after the input passes 2.4 V | at most 10 | 2.5509 | us | fast_hot ramp=1e-06 | 0 | 2.5509 | met on the schematic |
| Current share, two modules on 20 mA, -40 C | at most 8 | 3.7342 | % | slow_cold temp=-40 sample 10 | 0.121 | 3.7342 | met on the schematic |
| Under-shunt flag trip point | at least 0.3, at most 0.7 | 0.37711 | mA | fast_hot iin=0.016 | 0.37711 | 0.61782 | met on the schematic |
| Model input voltage at 12 mA against the transistors | at least -2, at most 2 | -0.0289 | % | fast_hot | -0.0289 | 0.0251 | met on the schematic |
| Logic self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown logic outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing violations of the logic block | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 86.126 | ns | tt | 86.126 | 86.126 | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.2033 | ns | tt | 0.2033 | 0.2033 | met |
| DC output resistance, 1 to 9 mA | at most 1 | 0.58563 | ohm | tt | 0.4763 | 0.58563 | met on the schematic (stretch) |
| Current share, stretch | at most 4 | 3.7342 | % | slow_cold temp=-40 sample 10 | 0.121 | 3.7342 | met on the schematic (stretch) |
| Slice, sequenced start at 48 mA, loads 8, 5, 2 and 0 mA: each domain within 2% after its own enable | at most 50 | 25.932 | us | fast_hot iline=0.048 iload0=0.008 iload1=0.005 iload2=0.002 iload3=0.0 mode=0 | 13.498 | 25.932 | met on the schematic |
| Slice, sequenced start at 48 mA: enables out of order or ahead of the previous domain's power good | at most 0 | 0 |  | tt iline=0.048 iload0=0.008 iload1=0.005 iload2=0.002 iload3=0.0 mode=0 | 0 | 0 | met on the schematic |
| Slice, sequenced start at 48 mA: deviation of the domains already up while a later one starts | at most 2 | 0.75458 | % | slow_cold iline=0.048 iload0=0.008 iload1=0.005 iload2=0.002 iload3=0.0 mode=0 | 0.69314 | 0.75458 | met on the schematic |
| Slice, sequenced start at 48 mA: input peak | at most 5.5 | 3.5961 | V | fast_hot iline=0.048 iload0=0.008 iload1=0.005 iload2=0.002 iload3=0.0 mode=0 | 3.3629 | 3.5961 | met on the schematic |
| Slice, sequenced start at 48 mA: DONE at the end, 1 when high | at least 1 | 1 |  | tt iline=0.048 iload0=0.008 iload1=0.005 iload2=0.002 iload3=0.0 mode=0 | 1 | 1 | met on the schematic |
| Slice, sequenced start at 48 mA: FAULT at the end, 1 when high | at most 0 | 0 |  | tt iline=0.048 iload0=0.008 iload1=0.005 iload2=0.002 iload3=0.0 mode=0 | 0 | 0 | met on the schematic |
| Slice, sequenced start at 16 mA, 2 mA on each domain: each domain within 2% after its own enable | at most 50 | 12.935 | us | slow_cold iline=0.016 iload0=0.002 iload1=0.002 iload2=0.002 iload3=0.002 mode=0 | 12.935 | 12.935 | met on the schematic |
| Slice, sequenced start at 16 mA: enables out of order or ahead of the previous domain's power good | at most 0 | 0 |  | slow_cold iline=0.016 iload0=0.002 iload1=0.002 iload2=0.002 iload3=0.002 mode=0 | 0 | 0 | met on the schematic |
| Slice, sequenced start at 16 mA: deviation of the domains already up while a later one starts | at most 2 | 0.72649 | % | slow_cold iline=0.016 iload0=0.002 iload1=0.002 iload2=0.002 iload3=0.002 mode=0 | 0.72649 | 0.72649 | met on the schematic |
| Slice, sequenced start at 16 mA: input peak | at most 5.5 | 3.3788 | V | slow_cold iline=0.016 iload0=0.002 iload1=0.002 iload2=0.002 iload3=0.002 mode=0 | 3.3788 | 3.3788 | met on the schematic |
| Slice, sequenced start at 16 mA: DONE at the end, 1 when high | at least 1 | 1 |  | slow_cold iline=0.016 iload0=0.002 iload1=0.002 iload2=0.002 iload3=0.002 mode=0 | 1 | 1 | met on the schematic |
| Slice, sequenced start at 16 mA: FAULT at the end, 1 when high | at most 0 | 0 |  | slow_cold iline=0.016 iload0=0.002 iload1=0.002 iload2=0.002 iload3=0.002 mode=0 | 0 | 0 | met on the schematic |
| Slice, every domain enabled at once (MODE 1) at 48 mA: worst domain's deviation at the end | at most 2 | 0.80978 | % | tt iline=0.048 iload0=0.008 iload1=0.005 iload2=0.002 iload3=0.0 mode=1 | 0.80978 | 0.80978 | met on the schematic |
| Slice, every domain enabled at once (MODE 1) at 48 mA: modules tripped at the end | at most 0 | 0 |  | tt iline=0.048 iload0=0.008 iload1=0.005 iload2=0.002 iload3=0.0 mode=1 | 0 | 0 | met on the schematic |
| Slice, every domain enabled at once (MODE 1) at 48 mA: input peak | at most 5.5 | 3.3629 | V | tt iline=0.048 iload0=0.008 iload1=0.005 iload2=0.002 iload3=0.0 mode=1 | 3.3629 | 3.3629 | met on the schematic |
| Slice current share, four modules on 48 mA, loads 8, 5, 2 and 0 mA, -40 C | at most 8 | 3.7399 | % | slow_cold iline=0.048 iload0=0.008 iload1=0.005 iload2=0.002 iload3=0.0 mode=1 temp=-40 sample 4 | 1.4321 | 3.7399 | met on the schematic |
| Slice input voltage against 2.2 V + 25 ohm x Iline, 2 mA on each domain, typical | at least -5, at most 5 | -1.5778 | % | tt iline=0.016 iload0=0.002 iload1=0.002 iload2=0.002 iload3=0.002 mode=1 | -1.5778 | -1.5619 | met on the schematic |
| Input peak as the pass turns off under load, by EN, a brown-out trip or a persistent under-shunt trip, 16 mA input, 100 pF | at most 5.5 | 5.1532 | V | fast_hot event=2 iin=0.016 | 3.632 | 5.1532 | met on the schematic |
| Output within 2% after enable at 20 us, 4 mA input, 2 mA load, 100 pF in, 4.7 nF out | at most 50 | 44.286 | us | fast_hot cinput=1e-10 iin=0.004 iload=0.002 | 32.448 | 44.286 | met on the schematic |
| Under-shunt comparator margin of RUS over VREF above the trip, shunt current up to 16 mA | at least 150 | 297.18 | mV | slow_cold | 297.18 | 316.03 | met on the schematic |
| Gate-level upset run on the routed netlist: failed checks as each tripped-state copy is upset in turn | at most 0 | 0 |  | tt | 0 | 0 | met |
| Tripped-state flip-flops in the routed netlist | at least 3 | 3 |  | tt | 3 | 3 | met |
| Output peak from power-up to settled DC | at most 1.9 | 1.8151 | V | tt iin=0.016 iload=0.0 | 1.811 | 1.8151 | met on the schematic |
| Output peak from power-up, 12 mA input, 0 and 10 mA load, mismatch | at most 1.9 | 1.8192 | V | tt iin=0.012 iload=0.0 sample 7 | 1.8043 | 1.8192 | met on the schematic |
| Output peak from power-up, 4 mA input, 2 mA load, mismatch | at most 1.9 | 1.8169 | V | slow_cold iin=0.004 iload=0.002 sample 7 | 1.8083 | 1.8169 | met on the schematic |
| Output peak in the start-up run | at most 1.9 | 1.8146 | V | tt iload=0.0 | 1.8072 | 1.8146 | met on the schematic |
| Least input voltage after enable, power-up to settled DC | at least 2.2 | 2.4191 | V | slow_cold iin=0.004 iload=0.002 | 2.4191 | 4.0264 | met on the schematic |
| Least input voltage after enable, 12 mA input, 0 and 10 mA load, mismatch | at least 2.2 | 3.0092 | V | slow_cold iin=0.012 iload=0.01 sample 7 | 3.0092 | 3.5902 | met on the schematic |
| Least input voltage after enable, 4 mA input, 2 mA load, mismatch | at least 2.2 | 2.4067 | V | slow_cold iin=0.004 iload=0.002 sample 3 | 2.4067 | 2.6367 | met on the schematic |
| Least input voltage after enable in the start-up run | at least 2.2 | 3.0305 | V | slow_cold iload=0.01 | 3.0305 | 3.5499 | met on the schematic |
| Output before enable in the start-up run | at most 0.1 | 0.0057777 | V | fast_hot iload=0.0 | 0.0014095 | 0.0057777 | met on the schematic |
| LDO loop phase margin, 10 mA load, at -40 and 27 C | at least 45 | 47.893 | deg | fast_hot iin=0.016 iload=0.01 temp=-40 | 47.893 | 67.57 | met on the schematic |
| LDO loop, least phase margin below crossover wherever the loop gain is above 0 dB, no load | at least 30 | 7.537 | deg | fast_hot iin=0.004 iload=0.0 | 7.537 | 15.067 | missed on the schematic |
| Power-good rising threshold, VOUT ramped at 1 mV/us, mismatch | at least 1.69, at most 1.73 | 1.7205 | V | fast_hot sample 3 | 1.7093 | 1.7205 | met on the schematic |
| Power-good rising threshold under the output's lower limit, mismatch | at most 1.764 | 1.7205 | V | fast_hot sample 3 | 1.7093 | 1.7205 | met on the schematic |
| Power-good hysteresis, rising less falling threshold, mismatch | at least 10, at most 40 | 26.874 | mV | fast_hot sample 6 | 23.513 | 26.874 | met on the schematic |
| PG with PASS_EN low and VOUT at 1.8 V, mismatch | at least -0.1, at most 0.1 | 0.00019564 | V | fast_hot sample 3 | 4.1143e-09 | 0.00019564 | met on the schematic |
| Sequencer self-checking bench around four models | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown sequencer and model outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing violations of the slice sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the slice sequencer, slow and fast corners, 5% derate | at least 0 | 88.423 | ns | tt | 88.423 | 88.423 | met |
| Worst hold slack of the slice sequencer, slow and fast corners, 5% derate | at least 0 | 0.2051 | ns | tt | 0.2051 | 0.2051 | met |

The drawn core (`signoff/shunt_core.toml`, kind analog) is clean in KLayout's DRC deck and in
Magic's full rules, matches its schematic in netgen, and meets its own rows, all extracted:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sense node X against VOFS, shunt loop closed around the core | at least -20, at most 20 | -0.88651 | mV | fast_hot iin=0.004 | -0.88651 | 0.060543 | met |
| Input voltage against 2.2 V + 100 ohm x Iin, shunt loop closed around the core, typical | at least -5, at most 5 | -1.5936 | % | tt iin=0.016 | -1.5936 | -1.5714 | met |

One row is missed. With no load the LDO loop is only conditionally stable: below its crossover
the phase comes within 7.5 deg of -180 deg at fast_hot, 4 mA in, where the row asks for 30 deg.
Three attempts are recorded in the design notes (LDO phase dip at no load), and the row stands
in `signoff/pending` with that figure. Both stretch rows are met. signoff's fault check catches
the eight planted faults: the clamp gate on VSS (us_margin), the open chain in the shunt's sense
replica (input_iv_tt, and a second entry that sees the model's shunt ratio move out of 95 to
105), the merged copies of the tripped state (an own test), the power-good hysteresis inverted
(pg_hysteresis), a sequencer that steps from an unsynchronised pin (slice_logic_bench), and in
the core the swapped plates of a compensation capacitor (lvs) and a sense fold drawn and
netlisted at 2:6 (core_vin_line). `make stress` keeps every 5 V device within 5.5 V at the
three corners, worst 5.09 V at fast_hot in shutdown event 2. The CI run took 83 minutes of wall
time on 8 cores and 376 CPU-minutes, while `make crossings`, `make stepcheck`, `make datasheet`
and `make model-records` ran beside it. The CI run of commit 685442f, which changes only
documents and gave the same tables, took 78 minutes alone on the machine, more than the 45
minutes that a whole CI run should take (design notes, CI time).

`signoff/pending` also lists what is not finished (the step proof of the slice's benches, the
drawn power stages, the CI time and the slice's CPU time) and one crossed corner: fs with no
load, outside the sign-off corners, where VOUT is above its limit at 12 and 16 mA in (1.852 V
at 16 mA, 27 C). The crossed corners are in `doc/crossings.rst`, the design notes in
`doc/design_notes.rst` and the review table in `doc/design_review.rst`.

The datasheet for designers who integrate the macro, with its plots, the output noise and the
model's parameters, is `doc/datasheet.rst`.

## Ports

| Port | Direction | Function |
|---|---|---|
| VIN | power in | current-fed input, 2.47 to 4.05 V over the sign-off corners and mismatch samples at 4 to 16 mA |
| VOUT | power out | 1.8 V, 0 to 10 mA |
| VSS | ground | bias, amplifiers, sense, replica and logic return |
| VSSP | ground | shunt device return, joined to VSS outside the macro |
| VREF | in | 1.2 V reference |
| VOFS | in | 2.2 V offset reference, shared by paralleled modules |
| CLK | in | 1 MHz, 1.8 V levels |
| EN | in | enable, active high, which must stay low until the line carries its final current (an early enable latches the module off) |
| PERSIST[5:0] | in | under-shunt persistence in clock cycles (PERSIST5 to PERSIST0 in SPICE) |
| US | out | raw under-shunt flag, VDDL levels |
| TRIPPED | out | latched shutdown, VDDL levels |
| PG | out | power good, VDDL levels: asserted as VOUT rises through 1.71 V, released under about 1.69 V, low while the pass is off |
| RDY | out | bias ready, VDDL levels |
| VDDL | out | the module's logic supply, 1.3 to 1.8 V, for the slice's sequencer |

The four-module slice, `weave_shunt_slice` in `spice/weave_shunt_slice.spice`, shares VIN, VSS,
VSSP, VREF, VOFS, CLK, EN, PERSIST[5:0] and a MODE pin, and brings out VOUT0 to VOUT3, PG0 to
PG3, TRIPPED0 to TRIPPED3, DONE and FAULT. Its sequencer enables the domains in order (MODE 0)
or together (MODE 1); the datasheet's section Four-module slice gives the sequence and each
domain's largest load against the line current.

## Building and running

The build needs the machine's EDA tools (ngspice, xschem, Yosys with read_slang, Icarus
Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`) and the sky130A kit under
`$PDK_ROOT`. It also needs `signoff`, the project's
sign-off command, which runs the benches at every corner and judges each figure against the
specification. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaf cells, synthesises the logic to sky130_fd_sc_hd and writes it as SPICE, and draws the shunt core, into `build/` |
| `make layout` | runs the Magic script `layout/shunt_core.tcl` into `build/layout/shunt_core.gds`, and writes the core's schematic as one netlist for LVS |
| `make main` | the main job: the dc and startup benches at the typical corner, printing VOUT, VIN and the settle time |
| `make test` | the tests, the same that CI runs: the project's own tests, then `signoff run` on `signoff/shunt_core.toml` and `signoff/weave_shunt.toml` (five runs at a time) with the device-voltage check at the three sign-off corners beside them (three runs at a time, its log printed at the end), and the pending list |
| `make crossings` | outside CI: the short benches at six crossed corners (`crossings/crossings.toml`), recorded in `doc/crossings.rst` |
| `make stepcheck` | outside CI: each transient bench at tt with its step limit and with a ten times tighter one |
| `make logic-bench` | the testbenches and reset tests of the shutdown logic and of the slice sequencer, around the model, in Icarus |
| `make flow` | undershunt_filter through the stock OpenROAD flow for sky130hd, timed at ss_n40C_1v28 and ff_n40C_1v95, then the gate-level upset run, into `build/flow/` |
| `make flow-sequencer` | slice_sequencer through the same flow and corners, into `build/flow-sequencer/` |
| `make model-records` | outside CI: the model bench at each corner, then the model's I-V line from 0 to 20 mA and PERSIST 1 to 63 against the time to trip, recorded in `doc/model_records.rst` |
| `make datasheet` | outside CI: the runs behind the datasheet's plots and the noise estimate, and the plots in `doc/` |

`.ci/run` installs the Debian packages that the tests use and then calls `make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | xschem leaf schematics: bias, ldo, shunt_amp, sense, shunt, undershunt, power_good |
| `spice/` | the levels above them: shunt_core (the drawn core), weave_shunt_analog, weave_shunt and the four-module weave_shunt_slice |
| `layout/` | the Magic script that draws shunt_core with the kit's device generators |
| `rtl/` | undershunt_filter and slice_sequencer in SystemVerilog, with their synthesis scripts |
| `model/` | the real-number model of the regulator, its testbenches and the model bench's Icarus top |
| `flow/` | the OpenROAD-flow-scripts settings shared by both logic blocks, a configuration and constraints for each, the hooks, and the upset run of undershunt_filter |
| `benches/` | the ngspice decks that signoff runs, `benches/blocks/` with one bench for each leaf and the share mismatch run, and `benches/model/` with the model bench's block decks |
| `signoff/` | the two configurations (the regulator, kind models, and the drawn core, kind analog), the locked limits and the pending list |
| `crossings/` | the configuration of the crossed corners, which CI does not run |
| `tools/` | the logic netlister, the deck runner, the raw-file reader, the device-voltage check, the share mismatch script, the figure check of the model fault, the layout picture, the model bench and the model's records, the logic bench's runner, the flow's report reader and upset targets, and the datasheet's plots |
| `tests/` | the project's own tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the design review, the design notes, the crossed corners and the layout picture |
