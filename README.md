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

RESULTS_TABLE

## Ports

| Port | Direction | Function |
|---|---|---|
| VIN | power in | current-fed input, 2.45 to 4.05 V over corners |
| VOUT | power out | 1.8 V, 0 to 10 mA |
| VSS | ground | bias, amplifiers, sense and logic return |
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
| `make` | netlists the xschem leaf cells, synthesises the logic to sky130_fd_sc_hd and writes it as SPICE, into `build/` |
| `make main` | the main job: the dc and startup benches at the typical corner, printing VOUT, VIN and the settle time |
| `make test` | the tests, the same that CI runs: the project's own tests, the device-voltage check, `signoff run`, and the pending list |

`.ci/run` installs the Debian packages that the tests use and then calls `make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | xschem leaf schematics: bias, ldo, shunt_amp, sense, shunt, undershunt |
| `spice/` | the levels above them: weave_shunt_analog and weave_shunt |
| `rtl/` | undershunt_filter in SystemVerilog and its synthesis script |
| `benches/` | the ngspice decks that signoff runs, and `benches/blocks/` with one bench for each leaf |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tools/` | the logic netlister, the deck runner and the device-voltage check |
| `tests/` | the project's own tests, with their inputs in `tests/cases/` |
| `doc/` | the design review and the design notes |
