Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix. The
figures come from the block benches in ``benches/blocks/`` and the top-level benches at the
typical corner, on the schematic, unless an entry says otherwise.

Shunt loop
----------

Shunt replica fold
   The plan folds the shunt replica's current through a PMOS diode from VIN before it joins
   the pass replica's. At the lowest VIN (2.47 V at slow_cold) that diode leaves the replica
   cascode's drain near 1.37 V, under what the cascode needs to stay saturated with its gate
   at VOFS. This was estimated from the device thresholds, not simulated. The sense replica is
   now 1/100 of the shunt device and sinks straight from X, which sits at VOFS. The fold and
   its mismatch are gone, and the replica's current is the sense current itself, so it costs
   no quiescent current.

Shunt device width
   A single 5,000 um instance of nfet_g5v0d10v5 has no model bin (the widest bin ends at
   1,010 um), and ngspice stops with "could not find a valid modelname". The shunt device and
   its cascode are five instances of 1,000 um each.

Amplifier DC gain
   With L=0.5 cascodes the amplifier's open-loop gain was about 80 and X sat 20 to 25 mV off
   VOFS. L=0.5 gives only about 30 of intrinsic gain in the 5 V devices. The cascodes moved
   to L=1, about 130.

Amplifier offset
   Mirror partners with different finger counts (nf=1 against nf=12) gave a systematic offset
   of 27 mV, because the model's ratio differs by 3 to 6% between them. Every mirror ratio is
   now built from repeated identical units (nf=2), and the offset is 4 mV.

Upper compensation capacitor
   The PMOS cascode bias VPC came from a diode from VIN, so VPC followed VIN and the upper
   Cc/2 carried no current below about 7 MHz. The effective Cc halved and the margin fell to
   42 deg. The VPC diode now runs at 2 uA with 2.9 pF to VSS, which puts its pole near 0.5 MHz,
   and the margin rose to 52 deg before the final sizing.

Shunt gate load
   The shunt cell presents 5.5 pF on SG, not the 15 pF assumed in the plan, and its gms is 17,
   33 and 49 mS at 1.3, 4 and 16 mA. With the planned sizing the crossover at 16 mA and 100 pF
   would lie well above the cascode-source pole (estimated, not simulated). The amplifier adds
   9 pF of MIM at SGA, Cc/2 is 2.1 pF, and the input pair is degenerated to about 100 uS.

Loop-gain measurement
   A series voltage injection at SGA/SG read 23 dB at 10 MHz where the loop gain is 0.6 dB,
   because both sides of the break are high impedance. The loop benches use Middlebrook's
   voltage and current injections, combined in ``benches/loopgain.ngs``. A loop that never
   crossed 0 dB first read as a 1,000 deg margin, since the running minimum kept its start
   value. The script now starts every case at -820 deg, so such a loop fails its row.

Bias
----

Bias current against VIN
   The first beta multiplier (NMOS ratio, 1:1 PMOS mirror, all L=2) rose 13 to 24% from VIN
   2.4 to 5 V, through channel-length modulation of the PMOS mirror. The ratio and resistor
   moved to the PMOS side at L=4, and the NB mirror got a cascode with its gate at VOFS. The
   current now rises 2.3% over 2.4 to 5 V.

RDY on a fast ramp
   RDY rose 0.27 us into a 1 us ramp with 100 pF, before the bias had settled, probably
   because the fast dV/dt lifts NB and leaves PB behind VIN for tens of nanoseconds. A rise
   delay (a weak PB copy charging 0.5 pF, reset at once) now holds RDY back by about 2 us.

RDY at low VIN
   RDY came up at VIN 1.37 V, with the bias at 70% and VDDL below regulation. An NMOS diode
   drop in the detector path moved the rise to 2.0 to 2.1 V.

VDDL at slow_cold
   With a 200 um follower VDDL was 1.311 V at ss, -40 C, 31 mV above its 1.28 V floor. The
   follower is now 400 um wide and gives 1.339 V.

Schematic labels
   Two lab_pins placed on one coordinate silently tied the VDDL follower's drain to VSS. The
   netlist of every leaf is now read back device by device against the intended nets.

Logic
-----

Merged copies of the tripped state
   Yosys merged the three copies of the tripped state into one flip-flop, since they have the
   same inputs, and keep attributes on the RTL variables did not stop it. The synthesis script
   sets keep on the three register cells before synthesis, and
   ``tests/test_tripped_copies.py`` checks the mapped netlist for three flip-flops.

Set and clear on one register
   The SystemVerilog frontend rejects a register with both an asynchronous set and an
   asynchronous clear. EN low and a brown-out are exclusive, so one asynchronous load carries
   both, and Yosys maps it onto sky130_fd_sc_hd__dfbbp_1.

Tripped state set during blanking
   The first whole-regulator runs latched off about 7 us after enable, at the clock edge on
   which the counter passed the persistence count, although blanking was still set and the
   synchronised flag was low. A run with a 1 ns step limit showed no trip, so the latch had
   resolved the wrong way when one time step spanned the clock edge, the counter's change and
   the tripped register's sampling. The bench clock rose in 10 ns, and the fast internal edge
   fell mid-ramp, away from the source's breakpoints. The bench clock now has 1 ns edges, so
   the internal edge falls right after a breakpoint where ngspice's steps are short, and the
   clock pin drives the logic through a clkbuf_4 in weave_shunt. A tighter trtol (1 or 2) also
   removed the trip but cost 1.7 times the CPU time; trtol 3 did not.

Simulation time
---------------

Power-up runs
   A 40 us power-up of the whole regulator took about 120 s of CPU with ngspice's default
   solver and a 20 ns step limit, three times the budget. The matrix factorisation was half
   of it and the logic's 918 transistors most of the device evaluation. KLU, a 200 ns step
   limit (the clock edges and the circuit still set the real step) and one counter shared by
   the blanking and the persistence count (671 transistors) brought it to about 45 s.
