Design notes
============

These notes keep the failures that shaped the circuit, each with its cause and its fix, so that
the reasons behind the present sizes and settings are not lost. Where an entry replaced an
earlier one, only the present state is described here, and git keeps the rest. Figures come
from the block benches in ``benches/blocks/`` and the top-level benches at the typical corner,
on the schematic, unless an entry says otherwise.

Shunt loop
----------

Shunt replica fold
   The plan folded the shunt replica's current through a PMOS diode from VIN. At the lowest
   VIN (2.47 V at slow_cold) that diode would leave the replica cascode's drain near 1.37 V,
   too low for the cascode with its gate at VOFS (estimated from the thresholds, not
   simulated). The sense replica is therefore 1/100 of the shunt device and sinks straight
   from X, which sits at VOFS. Its current is the sense current itself, so it costs no
   quiescent current.

Shunt device width
   A single 5,000 um instance of nfet_g5v0d10v5 has no model bin (the widest ends at
   1,010 um), and ngspice stops with "could not find a valid modelname". The shunt device and
   its cascode are five instances of 1,000 um each.

Amplifier DC gain
   With L=0.5 cascodes the amplifier's open-loop gain was about 80 and X sat 20 to 25 mV off
   VOFS, since L=0.5 gives only about 30 of intrinsic gain in the 5 V devices. The cascodes
   are L=1, about 130.

Amplifier offset
   Mirror partners with different finger counts (nf=1 against nf=12) gave a systematic offset
   of 27 mV, because the model's ratio differs by 3 to 6% between them. Every mirror ratio is
   built from repeated identical units, and the offset is 4 mV.

Upper compensation capacitor
   The PMOS cascode bias VPC first came from a diode from VIN, so VPC followed VIN and the
   upper Cc/2 carried no current below about 7 MHz. The effective Cc halved and the margin
   fell to 42 deg. The VPC diode now runs at 2 uA with 2.9 pF to VSS, which puts its pole
   near 0.5 MHz.

Shunt gate load
   The shunt cell presents 5.5 pF on SG, not the 15 pF that the plan assumed, and its gms is
   17, 33 and 49 mS at 1.3, 4 and 16 mA. With the planned sizing the crossover at 16 mA and
   100 pF would lie well above the cascode-source pole (estimated). The amplifier adds 9 pF of
   MIM at SGA, and its input pair is source-degenerated (see Amplifier mismatch offset).

Loop-gain measurement
   A series voltage injection at SGA/SG read 23 dB at 10 MHz where the loop gain is 0.6 dB,
   because both sides of the break are high impedance. The loop benches use Middlebrook's
   voltage and current injections, combined in ``benches/loopgain.ngs``. A loop that never
   crossed 0 dB first read as a 1,000 deg margin, since the running minimum kept its start
   value. The script now starts every case at -820 deg, so such a loop fails its row.

Amplifier mismatch offset
   With the kit's mismatch models the amplifier's offset had a sigma of about 38 mV. The input
   pair is degenerated to about 20 uS, and the folded mirrors ran in weak inversion at a gm/I
   of about 16, so every mirror threshold counted about ten times at the input. Three times
   the mirror area at the same W/L still gave 41 mV over 12 seeds, because the second-stage
   mirrors (M13, M14, M16) weigh as much as M9 and M11. The mirror units now run at a gm/I of
   about 5 (NMOS W=4 L=3, PMOS W=8 L=3) and the fold sources M4 and M5 are W=84 L=7, so a
   threshold error in a mirror unit counts about three times. VNC rises to about 1.5 V and VPC
   falls to about VIN - 1.8 V so that the slower units stay saturated. The slower mirror poles
   (18 to 141 MHz at tt) act only on the path through X, since the compensation current
   reaches SGA through the cascodes.

Headroom of M14 and M16
   M14 and M16 had 13 mV between drain-source voltage and Vdsat at slow_cold and VIN 2.47 V,
   because VPC sat only about 1.4 V under VIN. The VPC diode M22 is W=1 L=6, which puts VPC
   about 1.8 V under VIN. The block bench on the ss models at -40 C and VIN 2.47 V gives
   74 mV for M14 and M16, 101 mV for M4 and 144 mV for M9 and M19.

Margin with 4.7 nF on the output
   With the output at 4.7 nF the LDO's crossover at 10 mA falls into the shunt loop's band,
   and the shunt loop read 37.3 deg at slow_cold, 12 mA in, 10 mA load and 100 pF in. More
   capacitance at SGA lowered the crossover further into the LDO's band (36.8 deg), and a
   smaller Cc made it worse (27.2 deg). Cc/2 is 3.2 pF (28 um squares), which keeps the
   crossover above that band. A Cc/2 of 4.1 pF gained nothing at 10 mA load and cost 7 deg at
   fast_hot, 16 mA, 100 pF, where the crossover nears the cascode-source pole.

LDO
---

Replica ratio
   The replica read 1.18 of its share at 10 mA and five times it at no load, because ngspice
   chose a model bin from the total width, so the 1,000 um pass and the 1 um replica used other
   parameters. The pass is 1,000 fingers of 1 um and the replica fingers are the same unit. The
   kit's ``ngbehavior=hsa``, which signoff sets, bins by finger width, and the block bench sets
   ``.option wnflag=1`` to the same effect.

Margin of 38 deg at 2 mA with 2.2 nF
   The sink that tracks the replica made a local positive-feedback loop around the follower,
   whose gain went above one, and the OTA output peaked. A filter capacitor on the tracking
   mirror, a lower tracking ratio, a smaller lag resistor and more tail current fixed it.

Turn-off in 16 ns
   Resetting the reference stepped the OTA output by about 1 V (tail current times the lag
   resistor), and the follower pulled the pass gate up at once. The reference is no longer
   reset, and only a current-limited pull-up of about 1 uA raises the gate while the sink is
   cut, so turn-off under 10 mA takes about 1.4 us.

VIN collapse during soft start
   A reference ramp from 0 V left the NMOS-input OTA dead below about 0.7 V of common mode,
   and on waking it drove the pass above the input current, so VIN fell to 1.2 to 1.7 V. The
   OTA stays at its 1.2 V common mode, and a current of about 20 uA injected into FB decays to
   zero, so VOUT rises as 1.8 V less 120 kohm times that current.

Overshoot to 3.4 V at ss, -40 C
   The start current came out too small, since its diode and mirror were mismatched and a PMOS
   switch could not pass the low diode voltage, so FB sat under VREF in shutdown and the OTA
   rested at its floor. Matched 10 um units fed by one NB unit and an NMOS switch fixed it.

Steep start at ss, -40 C, 4 mA
   The square-law start current made the output ramp steepest at its start, about 2.3 mA into
   4.7 nF, and VIN collapsed. A 30 kohm source degeneration made the decay close to linear.

Replica of ten fingers
   One 1 um replica finger at 1:1000 had a sigma of 14.7% against the pass array. The replica
   is ten fingers at 1:100 (they must be spread through the pass array in layout), and its
   cascode MCS is ten times MCD at ten times its current, so RD still sits at VOUT. The
   replica's own current goes to VSS, about 90 uA more quiescent current at 10 mA load.

Pull-up middle node
   The middle node SWM of the current-limited pull-up had no DC path while both halves were
   off, and ``make stress`` found it 13.5 V below the highest node when EN fell. A small PMOS
   diode from VIN (MSWC, W=0.5 L=4) holds SWM within a threshold of VIN while the pull-up is
   off and carries no current while it is on.

Tail headroom at slow_cold
   The OTA tail (eight NB units) had about 11 mV over Vdsat at slow_cold and VIN 2.48 V,
   because TAIL sits a threshold under VREF. The tail M5 is fed from its own diode MTD
   (W=10 L=2) at 5 uA from a PB half unit, at a quarter of the former current density, for
   5 uA more quiescent current. It is now W=280 L=2 at 140 uA (see Margin at full load and
   -40 C), and the input pair's larger VGS at that current leaves 78 mV over Vdsat at ss,
   -40 C, VIN 2.47 V (block bench, commit 6562894), where the 80 uA tail had 114 mV.

Mirror output at the ceiling
   The OTA output sits one follower VGS above the pass gate, so its distance under VIN is
   Vsg(MP) - Vgs(MF). For this kit's 5 V devices the fs models give the slower NMOS and the
   faster PMOS, and there the distance was 79 mV at 16 mA in and 2 mA load, under M4's Vdsat
   of 0.16 V. M4 went into triode, the OTA lost its gain and VOUT read 1.860 V in the block
   testbench. At ff, 105 C, 16 mA and no load M4 sat 45 mV inside triode (VOUT 1.828 V),
   after a lower base sink (0.5 uA) and a 70 uA minimum load had already been added there.

   A wider follower alone costs full-load margin, because its gate-drain capacitance loads
   OTO, whose pole sits near the crossover (50 fF more at OTO costs 3 deg at ss, -40 C,
   10 mA). The headroom therefore comes from four places, and the lag resistor pays for the
   capacitance:

   - M3 and M4 at W=200 L=1.2, a Vdsat of 0.11 V at fs against 0.16 V at the 80 uA tail of
     the time (about 0.14 V at the present 140 uA, scaled by the square root of the current,
     not simulated);
   - MF at 500 um, about 40 mV less VGS at light load;
   - MRD, MCB, MSP and MSP2 at L=2, so the tracking sink keeps nearer its tenfold ratio at
     high VIN;
   - RZ lowered from 15 to 13 kohm, which lowered the crossover by about 10% and moved the
     OTO pole up (RZ is now 9.1 kohm, see Margin at full load and -40 C).

   On the whole regulator (``signoff sim`` with the extracted core) VOUT at fs, 16 mA in and
   2 mA load went from 1.8559 to 1.8196 V. The least pm_ldo fell from 53.5 to 48.0 deg and
   now sits at fast_hot, 4 mA in, no load, with 4.7 nF, because the lower RZ moves the lag
   zero toward that crossover, and the load step at fast_hot grew from 41.1 to 45.0 mV. A
   wider, shorter mirror (W=280 L=1) doubled the output resistance, and W=280 L=1.5 cost
   3 deg at ss, -40 C, 10 mA. With no load fs still failed (see the next entry).

Output high at light load
   At fs, 27 C and no load VOUT read 1.851 V at 4 mA in and 1.927 V at 16 mA (``make
   crossings`` at commit 5a83996). The one-finger tracking replica MR2 drained into the diode
   MRD near 0.9 V while the pass device's drain sat at VOUT, and in weak inversion it carried
   1/122 of the pass current instead of 1/1000. The follower's sink was then ten times too
   strong, and the OTA output ran into VIN. The tracking replica is now four 1 um fingers at
   1:250 under its own cascode MCT, whose gate VCG holds its drain at VOUT as MCS does for the
   sense replica, and MRD is four units wide, so the sink stays at 1:100 of the pass current.

   A fictive load after Habib et al. (Shunt Regulator for the Serial Powering of the ATLAS
   CMOS Pixel Detector Modules, Section II) keeps the pass device out of deep subthreshold.
   MFB feeds 2 uA from PB into the diode MFD, MFS takes 1/1000 of the pass current away from
   it, and MFL mirrors the rest a hundredfold from VOUT. That is about 250 uA with no load,
   and nothing above about 2 mA of load, so the quiescent current at 10 mA load stays within
   the iq row. With the present OTA it is 780.0 uA at 10 mA and 787.0 uA with no load (tt,
   12 mA in, CI run of commit 6562894).

   On the whole regulator (``signoff sim``, extracted core, cells of commit 8a3cd19) fs with
   no load gave 1.8205 and 1.8329 V at 4 and 16 mA, and dc prints the ratios of the pass
   current to the tracking and sense replicas (design values 250 and 100) as 249.4 and 99.9
   at tt, 228 and 96.3 at fs, and 273 and 103.6 at sf. Three trials to widen the room at fs
   fell short. A 2 uA pull-up on PG, meant to lower the follower's current, let the operating
   point land with the pass off (VOUT 0 V) at tt, ff and ss. MF at 750 um gave 22 mV more
   headroom but 41.1 deg at ss, -40 C, 10 mA (block testbench). A 2.3 uA fictive reference
   gave 6 mV for 68 uA more quiescent current.

   The OTA of Margin at full load and -40 C runs M3 and M4 at 1.75 times the current at the
   same size, and fs with no load now fails the output row: VOUT reads 1.843 and 1.852 V at
   12 and 16 mA in at 27 C, and 1.859 and 1.872 V at 105 C (``signoff sim`` dc at commit
   6562894, see the document Crossed corners), while the OTA output sits 92 mV under VIN at
   16 mA, 27 C, against the 110 mV that the plan budgets. A dead zone in the follower's
   tracking sink mended fs but made the tracking loop regenerative at its turn-on edge. fs is
   outside the sign-off corners, and the case stands in ``signoff/pending``.

Tracking replica of four fingers
   Four fingers moved the pole at SNK up fourfold, and the block testbench at ss, -40 C,
   10 mA and 2.2 nF fell from 47.4 to 40.5 deg. Eight MIM units on SNK (CSK1 to CSK8) put the
   pole back: 46.7 deg there, and 46.5 deg on the whole regulator at slow_cold, 16 mA.

Pass gate runaway in the soft start
   In the crossing's dc run at ss, -40 C, high resistors and capacitors, 4 mA in and 2 mA load
   the pass device turned fully on during the soft start (``make crossings`` at commit
   5a83996). FB sat under VREF, so the OTA rested at its floor and the follower was off, and
   PG was held only by its gate capacitance against the sinks. The tracking sink grew with the
   pass current and pulled PG to 0 V, VIN fell from 2.54 to 1.63 V as the input capacitor
   emptied into the output, US asserted, and VOUT overshot to 2.01 V.

   Three changes mend it. The OTA tail is held off (MTO grounds TB) until PASS_EN rises. A
   start sink (MSS, a quarter-size copy of MI on SSG, mirrored by MSTD and MSK) pulls about
   5 uA from PG that decays with the soft start, and MSKE cuts it with RUN, so it never fights
   the pull-up once PASS_EN falls. The tracking sink runs through MSPE, whose gate TEN is held
   low while the start current exceeds MTU's 0.5 uA and in shutdown (MTS). The same run now
   gives VOUT 1.8095 V with no overshoot and VIN at least 2.471 V after enable, and VOUT stays
   under 6 mV before EN in ``startup`` (the step to 0.49 V before RDY is gone).

   A first version held the tail off only until RDY. At ss_cold_rc_high FB passed VREF about
   9 us after the bias started, so after RDY the OTA sat at its floor with the follower off,
   the start sink pulled PG to 0 V, VIN fell to 1.30 V, VOUT peaked at 2.35 V and the module
   tripped. Holding the tail off until PASS_EN fixed it.

Faster turn-off with the tail held off
   With the tail off in shutdown, OTO freezes and the follower's last current lifts PG at
   once. The block testbench's turn-off went from 2.7 to 0.5 us, and the input peak of
   shutdown event 2 at fast_hot (a persistent trip at 16 mA with 100 pF) rose from 4.87 to
   5.34 V, within the 5.5 V row. A tail-off delayed by about 1.7 us with a mirror switch
   brought event 0 down to 4.37 V, but in event 2 PASS_EN fell and rose again while VOUT was
   low, the pass gate crashed to 0 V, VIN fell to 1.34 V and RDY dropped. The cause was not
   traced, and the delay was taken out.

Margin at full load and -40 C
   At 10 mA load with 2.2 nF on VOUT the LDO's crossover sits at 17 to 19 MHz, where the OTA
   output pole (RZ against MF's gate-drain and M4's drain capacitance) and the mirror pole sit.
   Cold raises the gm of the input pair and of the pass device and moves the crossover up into
   them, and high resistors raise RZ and lower the tail current. With an 80 uA tail, RZ of
   13.9 kohm (simulated), 40 lag units and a 70 fF MIM from the mirror node to VSS,
   ``stab_ldo`` gave 40.0 deg at tt, -40 C, 16 mA in, and 32.9 deg with fast_hot's ff
   transistors, high resistors and capacitors at -40 C, 16 mA in, the least over 100 pF to
   4.7 nF on VIN and 2.2 and 4.7 nF on VOUT. 100 pF on VIN cost 5 to 6 deg against 470 pF,
   since VIN is soft at that frequency. The sign-off corners pair -40 C only with slow_cold,
   where this margin is highest, so the row pm_ldo_full_load_cold runs every sign-off
   corner's transistors and passives at -40 and 27 C, 12 and 16 mA in, 10 mA load.

   Each attempt ran ``signoff sim`` stab_ldo on the whole regulator with the extracted core:

   ===========================================  ====================  ========================
   Attempt                                      Margin                Against it
   ===========================================  ====================  ========================
   1. RZ alone at 12.6 kohm                     45.3 deg at tt,       load step 46.7 mV,
                                                -40 C, 16 mA          no-load dip 5.1 deg
   2. The whole OTA 1.75 times in width and     38.6 deg              its capacitance grows
      current                                                         with its current
   3. A tail current that falls at cold         42.5 deg              under 45 deg
      (emulated)
   4. A dead zone in the follower's tracking    not judged            the tracking loop was
      sink, for the fs crossing                                       regenerative at its
                                                                      turn-on edge
   5. The mirror-node MIM removed, the tail at  47.89 deg at          fs with no load over
      140 uA, RZ 9.1 kohm, 52 lag units         fast_hot, -40 C,      its limit (see Output
      (built)                                   16 mA                 high at light load)
   ===========================================  ====================  ========================

   For attempts 2 and 3 only the margin was recorded, not the case that gave it. In attempt 5
   each change does one thing. The mirror-node MIM's injection lifted the loop gain near the
   crossover with 100 pF on VIN, and without it the same case went from 32.9 to 38.9 deg, with
   the load step and the no-load dip unchanged and pm_shunt's least at 50.5 against 51.0 deg.
   The tail at 140 uA (M5 at 28 times MTD) in the same M1 to M4 raises their gm at the same
   capacitance, and RZ at 9.1 kohm (L=8.2 um) holds the mid-band gain and moves the OTO pole
   up. The lag capacitor at 52 units holds gm1 over CZ, which sets most of the load step, near
   its old value. In the CI run of commit 6562894 the row reads 47.89 deg at that case,
   pm_ldo_full_load 55.83 deg (46.48 deg in the CI run of commit e6dec20), pm_ldo 60.13 deg
   (54.15), load_step 44.87 mV (43.86) and iq 786.99 uA (722.01). The cost is 65 uA more
   quiescent current, a VIN collapse in the model at 0.5 mA of line (see Model records), and
   the fs crossing with no load. ``us_margin`` now ramps the line to 17.5 mA, since with up to
   1.1 mA of quiescent current at ff, low resistors, 105 C the shunt stopped at 15.94 mA and
   the bench's 16 mA point was never reached.

Two loops at 100 pF
-------------------

With both loops real, the shunt loop had 38.9 deg at 4 mA in, 2 mA load and 100 pF, and the LDO
loop 37 deg at 12 mA in, 10 mA load, 100 pF in and 4.7 nF out, although each had met 45 deg in
its block bench against a stand-in for the other. An ammeter on the LDO's VIN pin showed why:
with its loop closed the LDO's input conductance is negative near its crossover, -1.3 mS at
7 MHz and -2.6 mS at 10 MHz, against 4.4 to 6.3 mS for 100 pF. The OTA output reaches VIN only
through the lag resistor, so the pass gate lags VIN by about 1 ns, and the LDO loop turns that
lag into a negative conductance below its crossover. VIN also coupled into FB by 0.8 to 0.9%
through the input pair's gate-drain overlap and the soft-start switch. The shunt-regulated VIN
in turn peaks at 270 to 290 ohm near 7 MHz with 100 pF, which degenerates the pass device at
the LDO's crossover.

The LDO therefore has two more feed-forward units that keep FB stiff, and a second tracking-sink
unit that halves the follower's lag. A capacitor from the mirror node to VSS, which lets the OTA
output follow VIN through M4, helped here as well, but it is not used, since it costs margin at
full load (see LDO, Margin at full load and -40 C). More capacitance at SGA was tried first and
made the shunt loop worse (38.9 to 30.8 deg at 4 mA, 2 mA load). Every combination of 2.2 and
4.7 nF on the output with 100 pF to 4.7 nF on the input is run at each point, and the least
margin over the 16 cases is the figure.

Current share
-------------

Paralleled modules split the line by their input characteristics, so what matters is each
module's offset from the ideal line, the VIN error at a given current. A module on a shared
20 mA line takes 10 mA plus the difference of the two offsets over 200 ohm, so the share error
is that difference over 2 V. For example, a sigma of 10 mV in each module's offset is a share
sigma of 0.71%.

The first cut shared within 0.04 to 11.2% over 10 samples at tt, -40 C. The sense path now
has these parts:

- a pass replica of ten fingers at 1:100 (see LDO);
- a 1:1 fold in ``sense``, a self-biased cascode mirror of identical units: four input and four
  output units W=8 L=4, interleaved in layout, under two cascode units W=10 L=1 a side, whose
  gates sit on RP, 1.5 kohm (RB) above the bottom gates, so both bottom drains sit at one
  voltage whatever X is;
- the amplifier mirrors at low gm/I (see Shunt loop).

``tools/share_sigma.py`` runs ``benches/blocks/share_sigma.sp`` once for each seed with the
kit's mismatch models, and each contributor is measured on its own copy of the block at the
share point (4.08 mA through the pass, 5.3 mA in the shunt, VIN 3.15 V). The sigmas below are
over 20 seeds at tt, -40 C (schematic).

===================  ==========  =====================
Contributor          sigma (mV)  first cut, review (mV)
===================  ==========  =====================
Pass replica         18.9        58
Amplifier offset     12.0        38
Fold                 3.3         13
Shunt replica        7.6         5
R3                   3.3         3
Total                27.9        about 70
===================  ==========  =====================

That predicts a share sigma of 1.97%, and the twenty samples of ``share`` give 0.07 to 5.90%
(see Current share stretch, under Open). The pass replica leads. Its fingers run at the pass
array's current density, about 4 uA a finger at 4 mA load where gm/I is about 10, so their
5.4 mV threshold sigma is a current sigma of about 5%. Twenty fingers at 1:50 would take about
a quarter of the total variance away but add 100 uA of quiescent current at 10 mA load, which
the 800 uA budget cannot carry.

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
   delay (a weak PB copy charging 0.5 pF, reset at once) holds RDY back by about 2 us.

RDY at low VIN
   RDY came up at VIN 1.37 V, with the bias at 70% and VDDL below regulation. An NMOS diode
   drop in the detector path moved the rise to 2.0 to 2.1 V. Note that this is not a line-good
   signal: on a slow ramp the line carries only a fraction of its final current when RDY rises.

Schematic labels
   Two lab_pins placed on one coordinate silently tied the VDDL follower's drain to VSS. The
   bias netlist was then read back device by device against the intended nets.

VDDL edges
   In a fast_hot dc run the comparator switched and VDDL fell from 1.78 to 1.57 V within one
   solver step, and all three tripped copies set with no clock edge. The follower had no
   standing load and 3.6 pF, so an edge's charge moved VDDL by about 200 mV and nothing pulled
   it back down after an upward kick. VDDL now carries a 3 uA bleed (MBL, a copy of NB), ten
   30 x 30 um MIM units (about 18 pF) and a 600 um follower. We kept the bleed small because
   every microamp of it adds gate drive that VDDL pays for at slow_cold, where its floor is the
   1.28 V of the slowest library. In the dc run at 4 mA in and 2 mA load, from 8.5 us (RDY
   high, EN released at 8 us) to the end at 40 us, VDDL stays within these bounds
   (schematic):

   ==========  ==========  ==========  ==========
   Corner      Least (V)   Most (V)    Span (mV)
   ==========  ==========  ==========  ==========
   slow_cold   1.416       1.423       6.4
   tt          1.582       1.590       8.0
   fast_hot    1.769       1.780       10.9
   ==========  ==========  ==========  ==========

Under-shunt
-----------

Trip point against VIN
   The trip moved from 0.58 mA at VIN 2.48 V to 0.50 mA at 3.5 V at ss, -40 C, so with the low
   resistor corner the slow_cold trip at 4 mA reached 0.69 mA, against the 0.7 mA limit. The
   1:1 PMOS mirror that copies the replica current into RUS had L=2, and its output sees up to
   2.3 V more drain voltage than its diode. The mirror is now W=80, L=8, and RUS is 5% larger
   to centre the trip over the resistor spread. The block bench then gives 0.50 to 0.53 mA at
   ss, -40 C over VIN 2.48 to 3.5 V (nominal resistors).

Fold-back at high shunt current
   The copy mirror's common source SU was fed by two PB units, 11 uA at ff, 105 C. Once the
   replica asked for more, the copy device went into triode, and RUS fell back to 1.09 to
   1.10 V, under VREF, from about 2.5 mA of shunt current up to 16 mA. US was then asserted
   while the shunt carried most of the line, and at fast_hot, 4 mA in, the filter latched the
   output off after blanking. The current is now limited in each branch of the mirror. MLA
   limits the replica near 15 uA, three times its current at the trip, and MLB limits the copy
   near 7.5 uA, so the diode can never starve the copy, and below the limit both drop the same
   few tens of millivolts. The copy is 1:2 into 504 kohm, so the trip stays at a replica
   current near 4.8 uA, the hysteresis current is about 0.5 uA (MH at L=8), and the two
   branches draw at most about 22 uA from VIN.

Limit at the replica cascode
   A trial netlist limited the replica with a bias-driven gate on its cascode MCU, which would
   put the limit inside the shunt cell. The cascode then held the replica's drain at 0.26 V at
   the trip, against 1.26 V on the shunt device's drain, and drain-induced barrier lowering of
   the L=0.5 device halved the replica current, which moved the trip to about 1.1 mA. MCU keeps
   its gate at VOFS, matching the shunt device's cascode, and the limit sits in the PMOS
   branches.

RUS clamp
   MCL, a PMOS from RUS to VSS, clamps RUS. Its gate CG sits one NMOS Vgs under VREF (MFC,
   100 um in weak inversion on 0.25 uA). The first clamp (4 um wide, CG from a 10 um follower
   on 1 uA) already took about 1 uA at 1.4 V at tt, which ate most of the hysteresis step. The
   clamp now takes at most about 0.1 uA at 1.45 V and 4 uA near 1.8 V at every corner. The
   knee of a single device spreads onset and full clamp by about 0.3 V, so RUS reaches 1.87 to
   1.96 V at 16 mA, above the 1.6 V first aimed at. Every device on RUS is a 5 V device.

Margin over VREF
   ``us_margin`` ramps the shunt current of the analog blocks (no logic, PASS_EN held high)
   down to 0.2 mA and up to 16 mA, and prints the least margin of RUS over VREF from 1 us after
   the rising threshold to the end. RUS settles from its hysteresis step within about 0.3 us,
   and a window opening at the release itself would read that step. The figures below are
   schematic. The trip is the falling threshold from the ``undershunt`` bench at 4, 12 and
   16 mA in.

   ==========  ==============================  =============  ==========  ==============
   Corner      Trip at 4, 12, 16 mA in (mA)    Margin (mV)    RUS (V)     US at 16 mA (V)
   ==========  ==============================  =============  ==========  ==============
   tt          0.483, 0.470, 0.467             322            1.89        0.000
   slow_cold   0.615, 0.596, 0.591             305            1.87        0.000
   fast_hot    0.387, 0.378, 0.373             335            1.96        0.000
   ==========  ==============================  =============  ==========  ==============

Power good
----------

The power-good cell compares VOUT, through a divider of its own, with VREF. Three units of
100 kohm sit above the comparator's input DIV and seven units and a short trim below it, so PG
rises at 1.2 V x 10 / 7.059 = 1.710 V. Under the trim, RH (0.288 units) is shorted by MHS while
the comparator output CO is high, that is while VOUT is low. Once VOUT passes the threshold, CO
falls, RH enters the divider and the release drops to 1.690 V. The hysteresis is a ratio of
resistors, so the bias current does not set it. The comparator runs from VIN on 5 V devices,
because its inputs at 1.2 V leave too little room under VDDL at slow_cold. A 5 V inverter on
VDDL brings CO down to VDDL levels, and a NAND with PASS_EN and an inverter give PG, which stays
low whenever the pass is off, whatever VOUT reads. The cell draws 3.6 to 6.8 uA over the
sign-off corners and samples, divider included.

Below about 0.6 V of VDDL every gate of the output is in weak inversion, and PG follows about
40% of VDDL (0.20 V at 0.66 us in dc at tt, commit 6ffbfcd). No logic on VDDL works there, so
the benches judge PG only once the line is up.

Divider ratio under the node shunts
   The first divider had 17 and 40 identical units of 17.6 kohm, for an exact 1.71 V, and
   ``power_good`` at tt read 1.7293 V rising and 1.7047 V falling. Every bench runs with
   ``rshunt=1e9``, and the 57 units with their inner head nodes put over a hundred 1 Gohm
   shunts on a string that carries only 1.8 uA, which pulled DIV down by about 1%. The same
   deck run without ``rshunt`` put DIV at 1.1896 V with VOUT at 1.695 V, the design ratio,
   against 1.1780 V with it. The divider now has ten long units and a trim, and the shift is about 3 mV: DIV passes
   VREF at VOUT 1.7127 V rising and 1.6930 V falling at tt.

Thresholds on a ramp
   The comparator's first stage runs on about 0.7 uA a side, and at the bench's ramp of
   1 mV/us PG switches about 2.6 us after DIV passes VREF. The bench therefore reads each
   threshold about 2.5 mV outward, 1.7154 and 1.6906 V at tt, and a hysteresis of 24.8 mV
   against 19.8 mV static. Over eight samples at each sign-off corner the rising threshold is
   1.7093 to 1.7205 V with a sigma of 2.3 to 2.6 mV, and the hysteresis 23.5 to 26.9 mV
   (``signoff sim`` of power_good at commit 96f46e0, schematic).

Shunt device returns
--------------------

Only the shunt device (MS1 to MS5) and its degeneration Rd return on VSSP. The sense replica
(MS, MCS, RDS) and the under-shunt replica (MU, MCU, RDU) return on VSS, so the quiescent
current that the benches measure in VSS includes them. The shunt cell has a VSS port for this.

VSSP wiring
   The VSSP wiring is drawn as RW, 0.3 ohm of metal 1 (res_generic_m1, 10 x 24 um) between the
   bottom of Rd (node RDB) and the VSSP port. At 16 mA it drops 4.8 mV, 2.5% of the drop across
   Rd, and a replica that did not see it would err by that much, about 40 mV of VIN.

Replica returns
   A Kelvin tap at RDB would give the replicas exactly the shunt device's ground, but their
   current would then flow through RW into VSSP and be booked as shunt current. Each replica
   instead returns through its own metal-1 strap of 100 times RW (RWS and RWU, 1 x 231.5 um,
   29.9 ohm, its length allowing for the kit's 39 nm width offset), which drops the same
   voltage at 1/100 of the current and ends on VSS. In the shunt block bench at tt, 16 mA
   drops 4.78 mV in RW and the sense replica's return drops 4.76 to 4.78 mV.
   Booking the replicas in VSS raised the quiescent current at 12 mA by about 140 uA with no
   load and 28 uA at 10 mA load, about the sense replica's 1/100 of the shunt current, the
   under-shunt replica's current up to its 15 uA limit and the 3 uA VDDL bleed.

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
   both (``forced``, loading the brown-out value), and Yosys maps it onto
   sky130_fd_sc_hd__dfbbp_1.

Tripped copies in simulation
   The dfbbp cell follows that load as a level, but Icarus runs the block only on a rising
   edge of ``forced``. When EN fell during a brown-out, ``forced`` stayed high, so in RTL
   simulation the copies kept the trip (11 failed checks in the logic bench), while the gates
   were right. The RTL holds two forms of the same register: synthesis reads the single load,
   and Icarus runs a clear on the falling edge of EN and a set on the rising edge of the
   brown-out, which are never asserted together. ``tests/rtl_forms.ys`` proves the two forms
   equal with Yosys (async2sync, equiv_induct), and ``tests/test_rtl_forms.py`` checks that the
   proof fails on a changed form.

Copies in the stock flow
   The stock OpenROAD flow's synthesis merged the three copies into one flip-flop, and its
   mapping had no cell for their asynchronous load. A hook after elaboration
   (``flow/keep_copies.tcl``) legalises the copies to the types that rtl/synth.tcl allows and
   marks them keep, and the copies are dont_touch from the floorplan on. The mark is lifted
   while the clock tree is built, because the tree builder stops with ODB-0370 when it must
   reconnect a dont_touch clock pin, and set again before timing repair. The routed netlist
   holds the three copies as dfbbp_1 cells.

Simulation of the logic with the transistors
--------------------------------------------

The whole-regulator benches run the kit's flip-flops as transistors in long transients, and
ngspice can let them change state with no cause in the circuit. Each entry below ended with a
module switched off, and each setting that it left behind is still in force.

Tripped state set during blanking
   The first whole-regulator runs latched off about 7 us after enable, at the clock edge on
   which the counter passed the persistence count, although blanking was still set. A run with
   a 1 ns step limit showed no trip, so the latch had resolved the wrong way when one time step
   spanned the clock edge, the counter's change and the tripped register's sampling. The bench
   clock now has 1 ns edges, so the internal edge falls right after a breakpoint where
   ngspice's steps are short, and the clock pin drives the logic through a clkbuf_4 in
   weave_shunt.

Power-up runs
   A 40 us power-up of the whole regulator first took about 120 s of CPU, three times the
   budget, half of it in the matrix factorisation. KLU, one counter shared by the blanking and
   the persistence count (671 transistors in place of 918), and a clock burst of 16 cycles
   through the release of EN, after which the clock is held low until the DC window at 36 to
   40 us, brought a dc run to under a minute.

Tripped state set by trapezoidal ringing
   ``share`` at tt, -40 C ended with one module off in two samples of ten. A rerun with the
   logic's nodes saved showed one copy of the tripped state rising 98 ns after a clock edge,
   inside blanking, with RDY, EN and both asynchronous inputs steady, and the node ringing by
   30 to 60 mV from one step to the next, the mark of trapezoidal integration on a stiff node.
   Every bench now runs with ``method=gear`` (``[spice] options`` and ``tools/run_deck.py``).

Flip-flops that change state with the clock held low
   The dc run at ss, -40 C, high resistors and capacitors, 4 mA in and 2 mA load latched off
   0.5 us after the last clock edge of the burst, with CLK held low and EN, RDY and US steady.
   The step before the change was 200 ns, the step limit, so the predictor extrapolated the
   latches' nodes across a whole quiet stretch. Every bench that clocks the logic limits its
   step to 50 ns (``share`` and the slice's benches 20 ns, below), and ``make stepcheck``
   compares each of the module's benches with a ten times tighter limit.

Inner nodes with no path
   ``share`` at tt, -40 C then ended with both modules off in one sample, with two copies in
   module A and one in module B setting in the same solver step and no clock edge. Two
   separate circuits changing state in one step is no circuit event. The kit's cell netlists
   give the logic's inner nodes no junctions, so a node between two off transistors has no
   path at all. Every bench now runs with ``rshunt=1e9`` (1 Gohm from every node to ground, at
   most 5 nA on any node here).

Whole logic settled into another state
   One sample of ``share`` still ended with a module off. With every node saved, the failing
   step is a 0.64 ns one right after a rejected attempt of 35 to 40 ns, and in it the whole
   logic of module A takes a new state at once (enable_meta, the counter, two tripped copies,
   PASS_EN) with VDDL at 1.433 V. ngspice weighs each charge in its truncation-error test
   against at least ``chgtol``, 10 fC by default, and we estimate that a storage node of the
   kit's flip-flops holds 1 to 4 fC. ``chgtol=1e-15`` or a 20 ns step limit kept both
   modules on, while ``chgtol=3e-15`` switched both off. Either setting in every bench cost
   the regulator's ``signoff run`` 36 to 51% more time, so only ``share`` and the slice's
   benches limit their step to 20 ns, and ``make crossings`` runs dc at 20 ns too (see also
   Four-module slice, Synchroniser upset at fast_hot). No bench sets the tolerance. We take
   these upsets to be numerical, because every tighter setting of the solver removed them, but
   the mechanism is not proven, and the failure at 3 fC shows that the margin is small. Such
   an upset switches a module off, so it fails a row and cannot pass one that should fail.

Flag edge that reset the count
   With the shutdown bench's event 2 rerun and the filter's nodes saved, the module at tt tripped
   at 45.5 us, about 30 us before blanking ends, yet the row was met, since it asked only for a
   trip by the end. The under-shunt flag had risen at 36.2 us with the clock low, and two steps
   later blanking and two bits of the count took new values in one 8.7 ns step while VDDL moved
   by 5 mV. With the bench clock changed (below), the same edge set the count back from 27 to 3
   and the module never tripped. ``chgtol=1e-15`` made both clocks trip at 81.5 us, eight cycles
   after blanking, as the logic is written. Event 2 now runs at that tolerance (about twice the
   CPU time, so the other events keep the default), and its input peak counts only when the
   tripped state stayed low until 72 us. The peak of a trip after blanking is 4.83 V at tt and
   5.34 V at fast_hot (``signoff sim`` on the schematic, before the power-good cell). The other
   benches cannot pass on such an upset, because in them a trip fails a row.

Clock edges
   A dc run at tt spent 2200 of its 2711 time points in the 16 cycles of the clock burst, where
   each edge of the bench clock carried ten breakpoints. With plain 1 ns edges, a breakpoint at
   each end, the same run took 1480 points and 27% less CPU time, and VOUT, VIN, Iq, VOUT's
   peak and PASS_EN agreed to every printed digit. startup, loadstep and undershunt at tt gave
   the same figures within 0.05% on both clocks (``signoff sim``, schematic cells, the core
   extracted).

Step convergence
   ``make stepcheck`` ran every transient bench at tt, 12 mA in, once with its own step limit
   and once with a ten times tighter one (``signoff sim`` at commit 6562894, extracted core,
   other cells schematic). The judged figures, own limit against the tighter one:

   ==========================  ==============================  ==============================
   Bench and point             Own step                        Ten times tighter
   ==========================  ==============================  ==============================
   dc, no load                 VOUT 1.8146 V, Iq 786.99 uA     VOUT 1.8146 V, Iq 786.99 uA
   dc, 10 mA                   VOUT 1.8083 V, Iq 779.99 uA     VOUT 1.8083 V, Iq 779.99 uA
   dc, least VIN after EN      3.2538 V (10 mA)                3.2535 V
   dc, VDDL swing, 10 mA       7.17 mV                         7.21 mV
   loadstep                    35.575 mV, 0.58563 ohm          35.578 mV, 0.58563 ohm
   startup, no load            37.995 us, peak 1.8146 V        37.995 us, peak 1.8146 V
   startup, 10 mA              38.193 us, before EN 1.6 mV     38.192 us, before EN 1.6 mV
   startup, 2 mA, 100 pF in    38.055 us                       38.055 us
   undershunt                  0.47537 mA                      0.47502 mA
   bias, 1 us ramp             1.690 us, peak 3.871 V          1.688 us, peak 3.892 V
   bias, 1 ms ramp             VIN at RDY 2.3145 V             VIN at RDY 2.3148 V
   shutdown, event 0           peak 3.889 V                    peak 3.889 V
   shutdown, event 1           peak 3.487 V, tripped           peak 3.477 V, tripped
   shutdown, event 2           peak 4.159 V, tripped           peak 4.158 V, tripped
   ==========================  ==============================  ==============================

   Every judged figure agrees within 0.3%, most of them to every printed digit, and the
   printed ones within 0.6%. The largest differences are the input peaks of the fast events,
   21 mV on the 1 us bias ramp and 10 mV at the brown-out of event 1, which stay far inside
   5.5 V, and VDDL's swing, by 0.04 mV.

   ``share`` ran its own 20 ns limit against 2 ns on samples 1 and 2 at tt, -40 C, in the same
   stepcheck: 0.42818 and 1.26835% against 0.42820 and 1.26837%, with both outputs in band and
   both flags low. ``power_good`` gave a rising threshold of 1.7154 V and 24.85 mV of
   hysteresis with both limits. The slice's benches are not in ``make stepcheck`` (see
   ``signoff/pending``, slice_step_proof).

Device-voltage bound swamped by the logic
   After the SWM repair, ``make stress`` still read 5.3 to 6.6 V, between SWM and inner nodes
   of the logic's cells at -1.4 to -2.7 V, and 166 V on the servo node of shutdown event 2.
   The logic's inner nodes float past the rails for the reason above, and they are 1.8 V
   devices that the 5.5 V bound does not cover, so ``tools/device_stress.py`` leaves them out
   with ``--skip``. The servo integrated on after the pass turned off, and it now stops at
   3 V. The worst spread is then 4.81 V, at tt.

Layout of the core
------------------

The shunt amplifier and the sense node are drawn as one cell, ``shunt_core``, by the Magic
script ``layout/shunt_core.tcl``, from the kit's own device generators, each device in its
own guard ring. Every size, count and unit order sits in a variable at the top of the script.

The devices stand in rows, with the matched groups interleaved in common-centroid orders
(A B B A) and the MIM units closing the rows on the right. Each pin rises on metal3 into the
channel above its row, and a net that reaches more than one channel has a metal3 trunk in the
spine at the left edge, in order of first appearance. The cell is 159 by 362 um. Note that the
drawing matches less well than these orders suggest (design review, DR28): the sense mirror's
dummies are separate devices in their own guard rings, the 1:1 copies M11 and M13 sit 16.6 um
apart, and the trunk order loads NG1 and NP more than NG2 and NN.

Verification
   ``signoff run signoff/shunt_core.toml -j 2`` finds no violation in the kit's KLayout deck
   or in Magic's full rules, LVS matches, and the extraction (2.55 pF of wiring) feeds the
   core's own row. The planted fault ``swapped_cc_plates`` (the lower Cc/2 pair drawn with its
   plates swapped) is caught by LVS, which reports a top plate on VIN.

X against VOFS (extracted)
   The row ``core_x_error`` closes the shunt loop around the extracted core with the other
   blocks as schematics, at 2 mA of load, and reads -0.86 to 0.06 mV over the three corners
   and 4, 12 and 16 mA in the CI run of commit 0b1d47d. Note that any loop with DC gain holds X
   at VOFS, so this row cannot see a broken sense path (design review, DR24).

Well tap distance of the fold sources
   M4 and M5 at W 84 L 7 in two fingers each put diffusion 21 um from the nearest n-tap of the
   guard ring, and Magic's LU.3 wants less than 15 um. They are drawn as four fingers of W 21
   each, which also gives them an A B B A A B B A order.

Generator cells named alike
   ``magic::gencell`` names a generated cell by a short hash of its parameters. M3 (W 5, two
   fingers) and M21 (W 2.5, one finger) got the same name, so both were drawn into one cell
   and the extraction found transistors of 3.78 um and a short from NB to VSS. The script
   creates one cell for each generator and parameter set under its own name and calls the
   generator's draw procedure itself.

Instance boxes after getcell
   The box that ``select cell`` left after a placement was not always the new instance's, and
   every row above the resistors was placed hundreds of microns too high. The generators draw
   about the cell's origin, so the script takes each cell's half size once, when it is drawn,
   and places instances by their centres.

Ring taps of the resistors
   Magic's bounding box of a res_high_po cell is 0.05 um larger than its GDS, so the contact
   placed from the box missed the guard ring corner and left a sliver of local interconnect
   (li.1). Those contacts are placed from the resistor's width and length.

MIM clearance and via pads
   The first cut put the capacitor channels 1.2 um from the plates (capm.11 wants 1.34 um) and
   left the metal3 pad between a metal4 riser and its track at 0.13 um\ :sup:`2` (met3.6 wants
   0.24). The channels moved out and the pads grew to 0.6 by 0.42 um.

Model
-----

The model takes every parameter from four block decks that the model bench runs at its
corner (``benches/model``): the bias, the LDO and the drawn core with X held at VOFS, the shunt
loop closed at a fixed input with the under-shunt comparator, the power-good cell with VOUT
ramped at 1 mV/us through both thresholds, and the whole analog part at 12 mA with PASS_EN
held high. R3 is the slope of the current into X between 3.0 and 3.8 V, the two sense ratios
come from the replica currents, and Iq is every block current but the shunt device's, less
R3's. The bench fails when any parameter that the model declares has no block result.

Zero-time loop in the model
   The first model run did not end. Under an overload RDY, PASS_EN and VIN toggled within one
   time step, because RDY followed VIN with a blocking assignment. RDY is assigned nonblocking,
   so the filter sees it one delta later and its trip ends the loop.

Block decks that solved wrong
   A first ldo_sense deck fed each block from its own supply. PB is referred to the bias
   block's input, so the LDO and the core ran from a different rail than their bias. A
   current-source load then solved at a negative VOUT. All blocks share one input, each
   through its own ammeter, and the load is a resistor.

Trip point by a ramp
   A dc sweep of the sense sink through the comparator's hysteresis stalled in gmin stepping
   at the flip on the way back. The trip and release points come from a 200 us transient ramp
   of the sink, from 2 mA of shunt current to none and back.

Fault that did not move the line
   A sense replica drawn at twice its width was the first candidate for the model's circuit
   fault, but VIN at 12 mA and 5 mA load stayed 3.48% from the line, inside the 5% row, since
   the source degeneration, not the width, sets the replica ratio. The fault is an open
   degeneration chain in the replica (``sense_chain_open``), which moves the model's shunt
   ratio from 100.4 to 173.7 at tt and puts VIN 8.1% under the line at the same point. These
   figures come from ``signoff sim`` of the dc and model benches at tt on patched copies.

Slice sequencer
---------------

The sequencer (``rtl/slice_sequencer.sv``) counts its cycles at the pins. Every flag from the
modules passes a two-flop synchroniser, so the state machine acts on a pin two edges after the
edge that sampled it. Domain 0 rises on the third edge after EN, the next domain on the 8th
edge after the previous one's PG, and DONE on the third edge after the last PG. A PG still low
at the 127th edge after its enable sets FAULT two edges later, and a TRIPPED sets FAULT two
edges after it rises. ``model/slice_tb.sv`` checks each of these counts.

Bench blind to the start condition and to trips while stepping
   The first cut of ``slice_tb`` passed a sequencer that left US out of its start condition,
   and one that went on counting towards the next domain after a module had tripped. In the
   model US is high only where VIN is under the 2.4 V ready level, so no module could show US
   high with RDY high. Module 2 of the bench now reports ready at 2.2 V, as the bias can on a
   slow line ramp (design review, DR27), and a further case browns module 0 out while the
   sequencer counts down to domain 2. Both changed sequencers now fail (5 and 1 failed checks).

Combined synchronisers that did not start at fast_hot
   A sequencer with the start condition (every RDY high and every US low) and the trip (any
   TRIPPED high) each combined before one synchroniser, 33 flip-flops and 1642 transistors
   against 54 and 2226, passed every case of ``slice_tb`` and ``slice_reset_tb``, the planted
   step fault still failed eight cases (18 checks), the flow routed it with no violation and
   89.11 ns of setup and 0.189 ns of hold slack, and ``slice_start`` in MODE 1 at tt took 551 s
   instead of 708 s with the same figures (``signoff sim``, four runs on the machine). In the CI
   run of commit 4a5180e, slice_start met every row at tt (settle 18.65 us, held 0.605%), but at
   fast_hot domain 0 never rose and FAULT was high at the end. A rerun of that deck to 20 us with
   the sequencer's nodes saved showed EN high at 12 us, the start condition and EN's release
   through their synchronisers at 14 us with every RDY high and every US low, and DOMAIN_EN0
   still low at 20 us, so the state machine did not leave IDLE. The cause has not been found,
   and the sequencer is back to a synchroniser for every pin.

FAULT while VDDL0 comes up
   In the same CI run both slice_start runs at slow_cold ended at 11 to 12 us with no domain
   enabled: with EN low, FAULT followed VDDL0 to 0.651 V at 1.40 us as VDDL0 passed 1.0 V, and
   the bench's stop on FAULT above 0.64 V fired before EN rose. The bench now arms its stops on
   DONE and FAULT only once EN is high, since EN low is the sequencer's reset and the outputs are
   defined only after it. With that bench the same sequencer met every row at slow_cold, 48 mA
   (settle 13.52 us, held 0.624%, ``signoff sim``). The power-up level of FAULT with the
   sequencer now in place has not been measured; the earlier runs of this sequencer did not stop
   on it, so it stayed under 0.64 V there.

Synchroniser stages in one time step
   A first transistor run of ``build/logic/slice_sequencer.spice`` at tt, clocked at 10 MHz by
   an ideal source with 1 ns edges and a 1 ns step limit (``method=gear``), enabled domain 0
   on the second edge after EN instead of the third. Both stages of the EN and RDY
   synchronisers changed on the same clock edge, because one time step spanned the edge and
   the first stage's output. With a 0.1 ns step limit, or with CLK through a
   sky130_fd_sc_hd__clkbuf_4 at the 1 ns limit, the release took its three edges. The slice
   must therefore drive the sequencer's CLK through such a buffer, as weave_shunt does for
   undershunt_filter.

Four-module slice
-----------------

The slice (``spice/weave_shunt_slice.spice``) puts four modules on one VIN and runs the
sequencer on module 0's VDDL, behind a clock pin buffer of its own. Each module takes the line
through its own met5 strap, modelled as the kit's res_generic_m5 of 5 squares (0.14 ohm), and the
slice benches read each module's input current as the current of that strap.

Module currents behind one VIN
   A probe of each module's VIN pin (``.probe i(xslice.xmodule0,1)``) cannot measure it. In a
   small deck of nested subcircuits ngspice-45 ignored such a probe with the warning "could
   not find the instance line", because ``.probe`` reaches only instances at the top of the
   deck, and inside the slice the modules share one VIN net. The straps give each module a
   current that the deck can read. In ``slice_line`` at tt the four strap currents add up to
   the line within 2e-5%, and ``slice_dc.sp`` counts the share only while they add up within
   0.5%. The straps also show that module 0 takes about 8 uA more than the others at every
   line current. We take this to be the supply of the sequencer and its clock buffer from
   VDDL0, which the module does not sense.

Synchroniser upset at fast_hot
   With a 50 ns step limit in ``slice_start``, the sequenced start at fast_hot, 48 mA, missed
   slice_start_settle (65.4 us) and slice_start_held (67.2%) in the CI run of commit 083cf9f.
   At the clock edge of 77.5 us PASS_EN of module 0 fell for one cycle with EN, RDY and US
   steady and TRIPPED low, VOUT0 fell to 0.73 V, and the module came back at the next edge.
   The same deck rerun to 90 us with a 20 ns step limit kept PASS_EN high throughout (8315
   time points against 6151, 16.0 against 14.5 minutes), and so did the 50 ns deck with
   ``chgtol=1e-15``. We take the upset to be numerical, as in ``share`` (see Simulation of the
   logic with the transistors, Whole logic settled into another state), and ``slice_start``
   limits its step to 20 ns, as ``slice_dc`` does.

Slice run time
   The slice's runs took, in CPU seconds from ngspice's own count, in the CI run of commit
   6562894 (``make test`` in a clean clone, five runs of the regulator's configuration at once
   beside the stress runs, with ``make crossings``, ``make stepcheck``, ``make datasheet`` and
   ``make model-records`` on the same 8 cores for most of the time):

   ==================================  ==========  ==============
   Run                                 CPU (s)     Simulated
   ==================================  ==========  ==============
   slice_start, 48 mA, tt              1368        123.5 us
   slice_start, 48 mA, slow_cold       1400        103.5 us
   slice_start, 48 mA, fast_hot        1826        148.5 us
   slice_start, 16 mA, slow_cold       1340        99.5 us
   slice_start, MODE 1, tt             525         45.5 us
   slice_share, tt, five samples       357 to 403  40 us each
   slice_share, slow_cold, five        347 to 391  40 us each
   slice_line, three runs              247 to 255  40 us each
   ==================================  ==========  ==============

   That is about 183 CPU-minutes in all, against the 150 that the plan allows. slice_start
   runs at a 20 ns step limit (see Synchroniser upset at fast_hot). The four modules' logic and
   the sequencer are about 5,100 of the slice's 6,200 transistors, and every one of them is
   evaluated at every time point, clocked or not.

Open
----

CI time
   A whole CI run is over the 45 minutes that it should take on 8 cores. ``signoff run`` of
   ``signoff/weave_shunt.toml`` at commit b056597, before the slice's benches, took 70 minutes
   in a clean clone at ``-j 5`` with three slice runs beside it (321 CPU-minutes). The CPU time
   of one run grows with the number of runs beside it: a dc run at tt takes 34 s alone, 58 s
   with eight runs on the machine and 99 s with twelve, so eight parallel runs give the work of
   about five. The bench clock with plain edges (see Clock edges) took about a quarter off
   every clocked run, and the runs that remain are the rows' own (94 dc runs, 60 loop runs with
   an operating point for each of their eight AC analyses, 20 share runs at a 20 ns step, 18
   slice runs) and the 18 stress runs, which repeat signoff's start-up, load-step and shutdown
   runs with every node saved.

   ``make test`` runs the stress runs beside the two signoff runs, three at a time on the cores
   that the regulator's five leave, and ``signoff/weave_shunt.toml`` lists the slice's rows
   ahead of its other rows, since signoff starts the runs of the locked rows first and then
   those of the configuration in its order. The CI run of commit 6562894 in a clean clone took
   83.3 minutes of wall time and 376 CPU-minutes (``time`` of ``.ci/run``), its regulator spec
   check 4808 s, with ``make crossings``, ``make stepcheck``, ``make datasheet`` and
   ``make model-records`` running beside it for most of that time (its slice runs are in
   Four-module slice, Slice run time). The CI run of commit 685442f, which changes only documents against
   6562894 and gave the same tables, ran alone on the machine in a clean clone: 77.8 minutes of
   wall time, 401 CPU-minutes, its regulator spec check 4489 s, and about 209 CPU-minutes in
   the slice's runs.

Memory of a slice run
   A run of the slice holds about 3.4 GB from its first microsecond on, against 573 MB for one
   module (a 3 us copy of the slice_start deck at tt, and the dc runs beside it), so the memory
   grows with the number of devices and not with the waveforms, about 0.5 MB for each of the
   slice's 6,200 transistors. Eight slice runs at once would need about 27 GB on a machine of
   24 GB, so ``make test`` runs the regulator's configuration with at most five runs at once
   (``SIGNOFF_MODELS_JOBS``), which lengthens the CI run further.

LDO margin at 10 mA load
   With the ten-finger pass replica the LDO's margin at 10 mA load fell from 50.05 deg (first
   cut) to 40.8 deg in ``stab_ldo`` at fast_hot, 16 mA, before the shunt cell's new returns and
   the drawn core were merged. On the merged cells it came back to 46.1 deg, after the ceiling
   fix (see LDO) to 47.5 deg, and with the four-finger tracking replica to 46.5 deg at
   slow_cold, 16 mA (see LDO, Tracking replica of four fingers). The cause of the loss
   against the first cut has not been found. The OTA of Margin at full load and -40 C (see
   LDO) gives the row its present room, with the figures given there.

LDO phase dip at no load
   With no load the LDO loop has two poles near 20 kHz, the OTA output against the lag
   capacitor and VOUT against its capacitor, and the lag zero near 170 kHz. Between them the
   phase comes close to -180 deg while the loop gain is still 30 to 35 dB, so the loop is only
   conditionally stable there, and an OTA that saturates (a load release, the start of the
   soft start) drops its gain into that region. ``stab_ldo`` prints the least margin below
   crossover as pm_below_fc_deg, and the row pm_ldo_below_crossover asks for 30 deg at
   fast_hot with no load. It is missed and stands in ``signoff/pending``. Three attempts, each
   on the LDO block testbench at ff, 105 C, 12 mA in, no load and 4.7 nF unless it says
   otherwise:

   ========================================================  ==============  ==============
   Attempt                                                   Below           Full load,
                                                             crossover       2.2 nF
   ========================================================  ==============  ==============
   Before the fictive load                                   17.8 deg        not run
   1. Fictive load as a current sink, about 230 uA (built)   14.6 deg        52.7 deg
   2. Fictive load referenced by a 200 kohm resistor from    23.2 deg        52.7 deg
      VOUT, so its current follows VOUT, minimum load ML
      removed
   3. As 2, with the lag resistor RZ at 18 kohm              31.0 deg        37.7 deg
   ========================================================  ==============  ==============

   With the OTA of Margin at full load and -40 C (see LDO), the built attempt 1 gives 7.5, 10.8
   and 15.1 deg at 4, 12 and 16 mA in at fast_hot on the whole regulator, and 14.6 deg at tt
   and 23.8 deg at slow_cold with 4 mA (stab_ldo in the CI run of commit 6562894, extracted
   core). Before that OTA it gave 7.2, 10.3 and 14.9 deg at fast_hot. A current sink adds
   almost no output conductance, so it moves the output pole little. Attempt 2 lowers the
   output resistance by the fictive current over VOUT less the reference diode's voltage, about
   0.25 mS, which is still too little, and attempt 3 buys the no-load phase with the full-load
   margin, which then misses pm_ldo_full_load. A fix needs a lag zero that moves with the load,
   or a no-load output conductance of a few mS, and neither fits in the present LDO without a
   new compensation at full load. The margin at crossover itself rose with the fictive load,
   from 48.0 to 55.5 deg, and it is 60.1 deg with the present OTA (pm_ldo, least over the
   corners). Note that a larger output capacitor moves the crossover toward the dip, so the
   datasheet limits VOUT's capacitor to 4.7 nF.

Current share stretch
   The twenty samples of ``share`` at tt and slow_cold, -40 C gave 0.07 to 5.90% in the CI
   run of commit 8fba76e (extracted core, 20 ns step), over the 4% stretch in sample 10 of
   each corner (5.29 and 5.90%). With the LDO of Output high at light load, whose sense replica
   and fold are unchanged, the CI run of commit e6dec20 gave 0.17 to 4.29%, and with the OTA of
   Margin at full load and -40 C the CI run of commit 6562894 gives 0.12 to 3.73%, within the
   stretch (slow_cold, sample 10). Neither change was aimed at the share, and no attempt aimed
   at the stretch row has been run, so the row is met with 0.27% to spare. The block mismatch
   run puts most of the spread in the pass replica (18.9 mV of 27.9 mV). Twenty fingers at
   1:50 would cost about 100 uA at 10 mA load, and a 1:50 replica also needs a 2:1 fold in the
   drawn core.
