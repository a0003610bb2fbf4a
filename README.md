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

The table is the specification table of `signoff run` on commit 2d459cd, every figure from the
schematic (no layout is extracted yet) over the tt, slow_cold and fast_hot corners and the
fixed-seed mismatch samples that each row asks for. Rows missed or not measured stand in
`signoff/pending` with their reasons. The last two rows are the project's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output, 12 mA input, 0 and 10 mA load | at least 1.764, at most 1.836 | 1.8144 | V | fast_hot iin=0.012 iload=0.0 | 1.803 | 1.8144 | met on the schematic |
| Output, 4 mA input, 2 mA load | at least 1.764, at most 1.836 | 0.0070074 | V | fast_hot iin=0.004 iload=0.002 | 0.0070074 | 1.8084 | missed on the schematic |
| Output, 12 mA input, 0 and 10 mA load, mismatch | at least 1.764, at most 1.836 | 0.0017774 | V | fast_hot iin=0.012 iload=0.01 sample 1 | 0.0017774 | 1.8232 | missed on the schematic |
| Output, 4 mA input, 2 mA load, mismatch | at least 1.764, at most 1.836 | 0.0068914 | V | fast_hot iin=0.004 iload=0.002 sample 1 | 0.0068914 | 1.8116 | missed on the schematic |
| Main function: output at 12 mA input, 5 mA load, typical | at least 1.764, at most 1.836 | 1.8064 | V | tt iin=0.012 iload=0.005 | 1.8064 | 1.8064 | met on the schematic |
| Main function: output at the input-current extremes | at least 1.764, at most 1.836 | 0.0070074 | V | fast_hot iin=0.004 iload=0.002 | 0.0070074 | 1.8187 | missed on the schematic |
| Input voltage against 2.2 V + 100 ohm x Iin, typical | at least -5, at most 5 | -1.4351 | % | tt iin=0.016 iload=0.002 | -1.4351 | -1.3089 | met on the schematic |
| Current besides load and shunt, 12 mA input | at most 800 | 587.62 | uA | tt iin=0.012 iload=0.01 | 338.2 | 587.62 | met on the schematic |
| Shunt loop phase margin, 100 pF to 4.7 nF input | at least 45 | 48.421 | deg | slow_cold iin=0.004 iload=0.002 | 48.421 | 63.867 | met on the schematic |
| Shunt loop phase margin, 10 mA load | at least 45 | 46.882 | deg | slow_cold iin=0.012 iload=0.01 | 46.882 | 59.6 | met on the schematic |
| LDO loop phase margin, 2.2 to 4.7 nF output | at least 45 | 51.708 | deg | fast_hot iin=0.004 iload=0.0 | 51.708 | 63.938 | met on the schematic |
| LDO loop phase margin, 10 mA load | at least 45 | 50.05 | deg | slow_cold iin=0.016 iload=0.01 | 50.05 | 54.227 | met on the schematic |
| Output deviation, 1 to 9 mA load step, 1 us edges | at most 50 | 40.821 | mV | fast_hot | 22.981 | 40.821 | met on the schematic |
| Output within 2% after input ramp and enable at 20 us | at most 50 | 44.997 | us | fast_hot iload=0.01 | 32.836 | 44.997 | met on the schematic |
| Bias start-up after the input passes 2.4 V | at most 10 | 2.5328 | us | fast_hot ramp=1e-06 | 0 | 2.5328 | met on the schematic |
| Current share, two modules on 20 mA, -40 C | at most 8 | 11.186 | % | tt temp=-40 sample 9 | 0.039299 | 11.186 | missed on the schematic |
| Under-shunt flag trip point | at least 0.3, at most 0.7 |  | mA |  |  |  | not measured |
| Model input voltage at 12 mA against the transistors | at least -2, at most 2 |  | % |  |  |  | not measured |
| Logic self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| Unknown logic outputs after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing violations of the logic block | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| DC output resistance, 1 to 9 mA | at most 1 | 0.37637 | ohm | tt | 0.29682 | 0.37637 | met on the schematic (stretch) |
| Current share, stretch | at most 4 | 11.186 | % | tt temp=-40 sample 9 | 0.039299 | 11.186 | missed on the schematic (stretch) |
| Input peak as the pass turns off under 10 mA, by EN or by a latched trip, 16 mA input, 100 pF | at most 5.5 | 4.4965 | V | fast_hot event=0 iin=0.016 | 3.6444 | 4.4965 | met on the schematic |
| Output within 2% after enable at 20 us, 4 mA input, 2 mA load, 100 pF in, 4.7 nF out | at most 50 |  | us |  |  |  | not measured |

## Ports

| Port | Direction | Function |
|---|---|---|
| VIN | power in | current-fed input, 2.49 to 4.06 V over the sign-off corners at 4 to 16 mA |
| VOUT | power out | 1.8 V, 0 to 10 mA |
| VSS | ground | bias, amplifiers, sense, replica and logic return |
| VSSP | ground | shunt device return, joined to VSS outside the macro |
| VREF | in | 1.2 V reference |
| VOFS | in | 2.2 V offset reference, shared by paralleled modules |
| CLK | in | 1 MHz, 1.8 V levels |
| EN | in | enable, active high, low while VIN first comes up |
| PERSIST[5:0] | in | under-shunt persistence in clock cycles (PERSIST5 to PERSIST0 in SPICE) |
| US | out | raw under-shunt flag, VDDL levels |
| TRIPPED | out | latched shutdown, VDDL levels |

## Building and running

The build needs the machine's EDA tools (ngspice, xschem, Yosys with read_slang, Icarus
Verilog) and the sky130A kit under `$PDK_ROOT`. It also needs `signoff`, the project's
sign-off command, which runs the benches at every corner and judges each figure against the
specification. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaf cells, synthesises the logic to sky130_fd_sc_hd and writes it as SPICE, and draws the shunt core, into `build/` |
| `make layout` | runs the Magic script `layout/shunt_core.tcl` into `build/layout/shunt_core.gds`, and writes the core's schematic as one netlist for LVS |
| `make main` | the main job: the dc and startup benches at the typical corner, printing VOUT, VIN and the settle time |
| `make test` | the tests, the same that CI runs: the project's own tests, the device-voltage check, `signoff run` on `signoff/shunt_core.toml` and `signoff/weave_shunt.toml`, and the pending list |
| `make crossings` | outside CI: the short benches at six crossed corners (`crossings/crossings.toml`), recorded in `doc/crossings.rst` |
| `make stepcheck` | outside CI: each transient bench at tt with its step limit and with a ten times tighter one |

`.ci/run` installs the Debian packages that the tests use and then calls `make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | xschem leaf schematics: bias, ldo, shunt_amp, sense, shunt, undershunt |
| `spice/` | the levels above them: shunt_core (the drawn core), weave_shunt_analog and weave_shunt |
| `layout/` | the Magic script that draws shunt_core with the kit's device generators |
| `rtl/` | undershunt_filter in SystemVerilog and its synthesis script |
| `benches/` | the ngspice decks that signoff runs, and `benches/blocks/` with one bench for each leaf and the share mismatch run |
| `signoff/` | the two configurations (the regulator, kind models, and the drawn core, kind analog), the locked limits and the pending list |
| `crossings/` | the configuration of the crossed corners, which CI does not run |
| `tools/` | the logic netlister, the deck runner, the device-voltage check, the share mismatch script and the layout picture |
| `tests/` | the project's own tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the design review, the design notes, the crossed corners and the layout picture |
