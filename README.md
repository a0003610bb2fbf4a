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
e6dec20, which ended in SIGNOFF PASS for the drawn core and SIGNOFF OPEN for the regulator,
whose one failing row stands in `signoff/pending`. The regulator's rows simulate the drawn core
as extracted from its layout (Magic, capacitance only) and the other cells as schematics, over
the tt, slow_cold and fast_hot corners and the fixed-seed mismatch samples that each row asks
for. signoff's own table calls such runs "on the schematic", since most cells are. The model
row compares the real-number model, with parameters from block runs at each corner, against
the transistors at 12 mA. The logic rows come from Icarus runs of the RTL inside the model, and
the flow rows from the stock OpenROAD flow's routed netlist. The rows after the flow's hold
slack are the project's own, and the last two are the stretch rows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output, 12 mA input, 0 and 10 mA load | at least 1.764, at most 1.836 | 1.812 | V | slow_cold iin=0.012 iload=0.0 | 1.8031 | 1.812 | met |
| Output, 4 mA input, 2 mA load | at least 1.764, at most 1.836 | 1.8103 | V | slow_cold iin=0.004 iload=0.002 | 1.8076 | 1.8103 | met |
| Output, 12 mA input, 0 and 10 mA load, mismatch | at least 1.764, at most 1.836 | 1.8163 | V | slow_cold iin=0.012 iload=0.0 sample 6 | 1.7946 | 1.8163 | met |
| Output, 4 mA input, 2 mA load, mismatch | at least 1.764, at most 1.836 | 1.8147 | V | slow_cold iin=0.004 iload=0.002 sample 6 | 1.8002 | 1.8147 | met |
| Main function: output at 12 mA input, 5 mA load, typical | | | | | | | pass: 1.80886 V (at least 1.764, at most 1.836) at tt iin=0.012 iload=0.005 |
| Main function: output at the input-current extremes | at least 1.764, at most 1.836 | 1.8124 | V | tt iin=0.016 iload=0.0 | 1.8076 | 1.8124 | met |
| Input voltage against 2.2 V + 100 ohm x Iin, typical | at least -5, at most 5 | -1.4467 | % | tt iin=0.016 iload=0.002 | -1.4467 | -1.3582 | met |
| Current besides load and shunt, 12 mA input | at most 800 | 722.01 | uA | tt iin=0.012 iload=0.0 | 715.59 | 722.01 | met |
| Shunt loop phase margin, 100 pF to 4.7 nF input | at least 45 | 51.015 | deg | fast_hot iin=0.016 iload=0.002 | 51.015 | 57.748 | met |
| Shunt loop phase margin, 10 mA load | at least 45 | 50.993 | deg | slow_cold iin=0.012 iload=0.01 | 50.993 | 54.998 | met |
| LDO loop phase margin, 2.2 to 4.7 nF output | at least 45 | 54.147 | deg | slow_cold iin=0.016 iload=0.002 | 54.147 | 68.502 | met |
| LDO loop phase margin, 10 mA load | at least 45 | 46.475 | deg | slow_cold iin=0.016 iload=0.01 | 46.475 | 51.541 | met |
| Output deviation, 1 to 9 mA load step, 1 us edges | at most 50 | 43.855 | mV | fast_hot | 26.027 | 43.855 | met |
| Output within 2% after input ramp and enable at 20 us | at most 50 | 45.55 | us | fast_hot iload=0.01 | 32.944 | 45.55 | met |
| Bias start-up after the input passes 2.4 V | at most 10 | 2.5506 | us | fast_hot ramp=1e-06 | 0 | 2.5506 | met |
| Current share, two modules on 20 mA, -40 C | at most 8 | 4.2898 | % | slow_cold temp=-40 sample 8 | 0.17246 | 4.2898 | met |
| Under-shunt flag trip point | at least 0.3, at most 0.7 | 0.3771 | mA | fast_hot iin=0.016 | 0.3771 | 0.6177 | met |
| Model input voltage at 12 mA against the transistors | at least -2, at most 2 | -0.0376 | % | fast_hot | -0.0376 | 0.0133 | met |
| Logic self-checking bench around the model | | | | | | | pass: 0 (at most 0) at tt |
| Unknown logic outputs after reset in Icarus | | | | | | | pass: 0 (at most 0) at tt |
| Routing violations of the logic block | | | | | | | pass: 0 (at most 0) at tt |
| Worst setup slack, slow and fast corners, 5% derate | | | | | | | pass: 86.1257 ns (at least 0) at tt |
| Worst hold slack, slow and fast corners, 5% derate | | | | | | | pass: 0.2033 ns (at least 0) at tt |
| Input peak as the pass turns off under load, by EN, a brown-out trip or a persistent under-shunt trip, 16 mA input, 100 pF | at most 5.5 | 5.3373 | V | fast_hot event=2 iin=0.016 | 3.6392 | 5.3373 | met |
| Output within 2% after enable at 20 us, 4 mA input, 2 mA load, 100 pF in, 4.7 nF out | at most 50 | 44.868 | us | fast_hot cinput=1e-10 iin=0.004 iload=0.002 | 32.475 | 44.868 | met |
| Under-shunt comparator margin of RUS over VREF above the trip, shunt current up to 16 mA | at least 150 | 295.76 | mV | slow_cold | 295.76 | 316.15 | met |
| Gate-level upset run on the routed netlist: failed checks as each tripped-state copy is upset in turn | | | | | | | pass: 0 (at most 0) at tt |
| Tripped-state flip-flops in the routed netlist | | | | | | | pass: 3 (at least 3) at tt |
| Output peak from power-up to settled DC | at most 1.9 | 1.8124 | V | tt iin=0.016 iload=0.0 | 1.8089 | 1.8124 | met |
| Output peak from power-up, 12 mA input, 0 and 10 mA load, mismatch | at most 1.9 | 1.8163 | V | slow_cold iin=0.012 iload=0.0 sample 6 | 1.7994 | 1.8163 | met |
| Output peak from power-up, 4 mA input, 2 mA load, mismatch | at most 1.9 | 1.8147 | V | slow_cold iin=0.004 iload=0.002 sample 6 | 1.8032 | 1.8147 | met |
| Output peak in the start-up run | at most 1.9 | 1.812 | V | tt iload=0.0 | 1.8058 | 1.812 | met |
| Least input voltage after enable, power-up to settled DC | at least 2.2 | 2.4256 | V | slow_cold iin=0.004 iload=0.002 | 2.4256 | 4.0328 | met |
| Least input voltage after enable, 12 mA input, 0 and 10 mA load, mismatch | at least 2.2 | 2.9988 | V | slow_cold iin=0.012 iload=0.01 sample 8 | 2.9988 | 3.6007 | met |
| Least input voltage after enable, 4 mA input, 2 mA load, mismatch | at least 2.2 | 2.3859 | V | slow_cold iin=0.004 iload=0.002 sample 8 | 2.3859 | 2.6361 | met |
| Least input voltage after enable in the start-up run | at least 2.2 | 3.0367 | V | slow_cold iload=0.01 | 3.0367 | 3.556 | met |
| Output before enable in the start-up run | at most 0.1 | 0.00578 | V | fast_hot iload=0.0 | 0.0014096 | 0.00578 | met |
| LDO loop, least phase margin below crossover wherever the loop gain is above 0 dB, no load | at least 30 | 7.2469 | deg | fast_hot iin=0.004 iload=0.0 | 7.2469 | 14.892 | missed, pending |
| DC output resistance, 1 to 9 mA | at most 1 | 0.47824 | ohm | tt | 0.24923 | 0.47824 | met, stretch |
| Current share, stretch | at most 4 | 4.2898 | % | slow_cold temp=-40 sample 8 | 0.17246 | 4.2898 | missed, stretch |

The drawn core (`signoff/shunt_core.toml`, kind analog) is clean in KLayout's DRC deck and in
Magic's full rules, matches its schematic in netgen, and meets its own rows, all extracted:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sense node X against VOFS, shunt loop closed around the core | at least -20, at most 20 | -0.85324 | mV | fast_hot iin=0.004 | -0.85324 | 0.058011 | met |
| Input voltage against 2.2 V + 100 ohm x Iin, shunt loop closed around the core, typical | at least -5, at most 5 | -1.4243 | % | tt iin=0.016 | -1.4243 | -1.3382 | met |

One row is missed. With no load the LDO loop is only conditionally stable: below its crossover
the phase comes within 7.2 deg of -180 deg at fast_hot, 4 mA in, where the row asks for 30 deg.
Three attempts are recorded in the design notes (LDO phase dip at no load), and the row stands
in `signoff/pending` with that figure. The stretch row of the current share is missed in one
sample of twenty (4.29% against 4%). signoff's fault check catches the six planted faults: the
clamp gate on VSS (us_margin), the open chain in the shunt's sense replica (input_iv_tt, and a
second entry that sees the model's shunt ratio move out of 95 to 105), the merged copies of the
tripped state (an own test), and in the core the swapped plates of a compensation capacitor
(lvs) and a sense fold drawn and netlisted at 2:6 (core_vin_line). `make stress` keeps every
5 V device within 5.5 V at the three corners, worst 5.36 V at fast_hot in shutdown event 2. The
CI run took 92 minutes on 8 cores while `make stepcheck`, `make crossings` and `make datasheet`
ran beside it, and it has not been timed alone.

Since that run the module has gained a power-good cell with PG, RDY and VDDL as ports, the
bench clock has plain 1 ns edges, shutdown event 2 counts only a trip after blanking, and the
four-module slice with its sequencer is built. Their rows, with the runs that made each figure,
are in the datasheet's section Power good, sequencer and slice. Every one of them is met, in
``signoff sim`` and ``signoff run`` runs named there rather than in one CI run, and a whole CI
run takes more than the 45 minutes it should (design notes, CI time).

`signoff/pending` also lists what is not finished (the step proof of the slice's benches, the
drawn power stages, the CI time and the slice's CPU time) and one crossed corner, fs at 16 mA with no load, where VOUT is 3 mV inside its limit
and the OTA output sits 91 mV under VIN against a 110 mV budget. The crossed corners are in
`doc/crossings.rst`, the design notes in `doc/design_notes.rst` and the review table in
`doc/design_review.rst`.

The datasheet for designers who integrate the macro, with its plots, the output noise and the
model's parameters, is `doc/datasheet.rst`.

## Ports

| Port | Direction | Function |
|---|---|---|
| VIN | power in | current-fed input, 2.47 to 4.06 V over the sign-off corners and mismatch samples at 4 to 16 mA |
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
