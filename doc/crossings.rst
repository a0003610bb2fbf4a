Crossed corners
===============

The three sign-off corners move process, temperature and the passives together. ``make
crossings`` runs the short benches once more where they pull apart, with the configuration
``crossings/crossings.toml``, which lives outside ``signoff/`` so that CI does not run it. The
crossings are:

==================  =======  ======  ==================  ============================
Corner              Process  Temp    Resistors, caps     Why
==================  =======  ======  ==================  ============================
ss_cold             ss       -40 C   typical             slow and cold, 16 mA
ff_hot              ff       105 C   typical             fast and hot, 4 mA
ss_cold_rc_high     ss       -40 C   high                passives against transistors
ff_hot_rc_low       ff       105 C   low                 passives against transistors
sf                  sf       27 C    typical             NMOS fast, PMOS slow
fs                  fs       27 C    typical             NMOS slow, PMOS fast
==================  =======  ======  ==================  ============================

Every figure below is from ``make crossings`` on commit 6562894 (``signoff sim``, the core
extracted and the other blocks as schematics, nominal devices, no mismatch). The dc, stab_shunt
and stab_ldo benches ran at 4 and 16 mA of input current with no load and with 2 mA, stab_ldo
also at 12 and 16 mA with 10 mA of load, us_margin over its own ramp, and bias with its 1 us
and 1 ms ramps. The dc runs use a 20 ns step, the limit of ``share``, because with 50 ns the
run at ss_cold_rc_high, 4 mA in and 2 mA load latched off during the start surge described
below (design notes, Whole logic settled into another state).

Note that for the kit's 5 V devices the fs models give the slower NMOS and the faster PMOS,
and sf the reverse, as the follower's VGS and the pass device's VSG show.

DC operating point
------------------

The line column is VIN against 2.2 V + 100 ohm x Iin, and the ceiling column is VIN less the
LDO's OTA output. The plan budgets 0.11 V there for the mirror output M4 to stay in
saturation, and at the present 140 uA tail M4 needs about 0.14 V (estimated from its current,
not simulated).

=================  ==========  =========  ==========  ========  ========  =======  ========  =========  ==========
Corner             Input (mA)  Load (mA)  VOUT (V)    VIN (V)   Line (%)  Iq (uA)  Ceiling   VOUT peak  Least VIN
                                                                                   (mV)      (V)        after EN
                                                                                                        (V)
=================  ==========  =========  ==========  ========  ========  =======  ========  =========  ==========
ss_cold            4           0          1.8130      2.5496    -1.94     679      334       1.8130     2.505
ss_cold            4           2          1.8115      2.5453    -2.10     514      408       1.8115     2.483
ss_cold            16          0          1.8141      3.6904    -2.88     855      304       1.8141     3.648
ss_cold            16          2          1.8125      3.6856    -3.01     703      372       1.8125     3.633
ff_hot             4           0          1.8144      2.5811    -0.73     644      338       1.8144     2.557
ff_hot             4           2          1.8121      2.5787    -0.82     503      409       1.8121     2.545
ff_hot             16          0          1.8163      3.8207    +0.54     846      296       1.8163     3.797
ff_hot             16          2          1.8137      3.8196    +0.51     732      362       1.8137     3.786
ss_cold_rc_high    4           0          1.8123      2.6040    +0.15     566      330       1.8123     2.570
ss_cold_rc_high    4           2          1.8109      2.5987    -0.05     404      404       1.8109     2.539
ss_cold_rc_high    16          0          1.8137      3.9004    +2.64     756      297       1.8137     3.862
ss_cold_rc_high    16          2          1.8121      3.8950    +2.50     609      366       1.8121     3.842
ff_hot_rc_low      4           0          1.8163      2.5134    -3.33     845      343       1.8163     2.483
ff_hot_rc_low      4           2          1.8136      2.5063    -3.60     693      415       1.8136     2.473
ff_hot_rc_low      16          0          1.8181      3.5756    -5.91     1021     305       1.8181     3.549
ff_hot_rc_low      16          2          1.8151      3.5744    -5.94     897      372       1.8151     3.540
sf                 4           0          1.8104      2.5602    -1.53     682      546       1.8104     2.515
sf                 4           2          1.8090      2.5542    -1.76     540      621       1.8091     2.504
sf                 16          0          1.8109      3.7416    -1.54     864      511       1.8109     3.701
sf                 16          2          1.8096      3.7355    -1.70     741      580       1.8096     3.690
fs                 4           0          1.8295      2.5625    -1.44     678      127       1.8295     2.534
fs                 4           2          1.8182      2.5631    -1.42     510      199       1.8182     2.518
fs                 16          0          1.8523      3.7417    -1.53     854      92        1.8523     3.715
fs                 16          2          1.8230      3.7418    -1.53     708      159       1.8230     3.700
=================  ==========  =========  ==========  ========  ========  =======  ========  =========  ==========

The line row holds at tt only, since the line is untrimmed, and R3's spread shows here: -5.94%
with low resistors at 16 mA. Iq with no load includes the fictive load of about 250 uA, and
the iq row is judged at tt only.

No run overshoots: VOUT's peak over the whole power-up equals its settled value to the
millivolt, and VIN stays at 2.47 V or more after enable. At ss_cold_rc_high, 4 mA in and 2 mA
load, where the soft start used to let the pass device turn fully on (VIN 1.63 V, VOUT peak
2.01 V at commit 5a83996), VIN now stays at 2.539 V or more and VOUT peaks at its settled
1.8109 V (design notes, Pass gate runaway in the soft start).

fs with no load fails the output row at 12 and 16 mA in. VOUT reads 1.843 and 1.852 V at
27 C, and 1.859 and 1.872 V at 105 C. At 16 mA and 27 C the OTA output sits 92 mV under VIN,
against the 110 mV budgeted for the mirror output M4 (design notes, Output high at light load).
With 2 mA of load fs holds, at 1.823 V with 16 mA in, and at 4 mA with no load VOUT reads
1.8295 V. The 12 mA and 105 C points are not part of ``make crossings``: they come from
``signoff sim crossings/crossings.toml dc --corner fs --at iin=0.012,0.016 --at iload=0 --at
temp=27,105 --at stepdiv=2.5`` on the same commit, whose 16 mA, 27 C run repeats the table's
figure. The case stands in ``signoff/pending`` as ``crossing_fs_ceiling``.

Loop margins
------------

Least phase margin over the input and output capacitors that each bench sweeps, in degrees.
The last two columns are the LDO's least margin below its crossover, wherever its loop gain is
above 0 dB, with no load (pm_below_fc_deg).

=================  ==========  ==========  ==========  ==========  ========  ========  ==========  ==========  ==========  ==========
Corner             Shunt,      Shunt,      Shunt,      Shunt,      LDO,      LDO,      LDO,        LDO,        LDO below   LDO below
                   4 mA, 0     4 mA, 2     16 mA, 0    16 mA, 2    4 mA, 0   4 mA, 2   16 mA, 0    16 mA, 2    4 mA, 0     16 mA, 0
=================  ==========  ==========  ==========  ==========  ========  ========  ==========  ==========  ==========  ==========
ss_cold            58.2        54.1        55.9        53.6        66.1      59.8      66.5        59.3        19.9        23.3
ff_hot             57.1        51.4        54.3        52.7        63.8      62.8      65.5        63.5        10.8        16.0
ss_cold_rc_high    59.0        55.2        56.0        53.4        66.5      57.9      66.5        57.2        17.2        22.7
ff_hot_rc_low      56.6        48.9        55.4        54.0        62.0      62.5      63.2        64.7        16.2        19.7
sf                 58.4        52.1        56.1        53.8        66.7      59.9      67.2        60.1        10.9        13.6
fs                 57.6        52.6        no value    54.3        62.0      65.0      not judged  71.0        46.9        not judged
=================  ==========  ==========  ==========  ==========  ========  ========  ==========  ==========  ==========  ==========

The load is in mA after the input current. Every margin that the benches judge holds 45 deg at
the crossover. At fs, 16 mA and no load they judge nothing, because VOUT sits at 1.8525 V,
outside the 2% band that both loop benches ask of the operating point before they measure:
stab_shunt stops with that message, and stab_ldo prints -999 but still reads 59.5 to 68.6 deg
at the crossover and 55.8 deg or more below it over the capacitors. Below the crossover the LDO
with no load keeps only 11 to 23 deg at every crossing but fs, the same conditional stability
that misses the row pm_ldo_below_crossover at fast_hot (design notes, LDO phase dip at no
load).

Since the row pm_ldo_full_load_cold asks for -40 and 27 C, ``signoff sim`` ran stab_ldo at
each crossing at those temperatures as well. With no load and with 2 mA, those runs keep at
least 56.4 deg at the crossover (sf, -40 C, 16 mA in, 2 mA load) and 10.9 deg or more below
it with no load (sf, 27 C, 4 mA), again with fs at 16 mA and no load not judged.

LDO margin at full load
~~~~~~~~~~~~~~~~~~~~~~~

stab_ldo at 10 mA of load, each crossing at its own temperature and at -40 and 27 C, least
phase margin in degrees over 100 pF to 4.7 nF on VIN and 2.2 and 4.7 nF on VOUT:

=================  ========  ==========  ==========  ==========  ==========  ==========  ==========
Corner             Own       12 mA,      16 mA,      12 mA,      16 mA,      12 mA,      16 mA,
                   temp (C)  own temp    own temp    -40 C       -40 C       27 C        27 C
=================  ========  ==========  ==========  ==========  ==========  ==========  ==========
ss_cold            -40       59.8        53.0        59.8        53.0        64.6        58.2
ff_hot             105       65.3        60.0        56.1        50.0        61.2        55.1
ss_cold_rc_high    -40       56.8        50.7        56.8        50.7        61.9        55.7
ff_hot_rc_low      105       68.0        62.8        59.4        52.5        64.2        57.5
sf                 27        62.3        56.0        not judged  50.8        62.3        56.0
fs                 27        64.6        58.6        59.8        53.6        64.6        58.6
=================  ========  ==========  ==========  ==========  ==========  ==========  ==========

Every judged case holds 45 deg, the least being 50.0 deg with ff_hot's transistors and
passives at -40 C and 16 mA in. The row pm_ldo_full_load_cold judges the same runs at the
sign-off corners, in CI.

The one case not judged, sf at -40 C, 12 mA in and 10 mA load, is the bench's: stab_ldo starts
from a DC operating point, and there the solver found the one with the bias off (RDY at
0.06 mV, VOUT 1.661 V), so the bench refused it as outside the output band. The dc bench at the
same point powers the module up in time and regulates, at 1.8063 V with RDY high (``signoff
sim crossings/crossings.toml dc --corner sf --at iin=0.012 --at iload=0.01 --at temp=-40 --at
stepdiv=2.5``, same commit). That point's loop margin is not measured.

Under-shunt comparator and bias
-------------------------------

=================  ===========  =========  =========  ==============  ==============  ==============
Corner             RUS margin   Trip (mA)  RUS max    Bias start,     Bias start,     VIN at RDY,
                   (mV)                    (V)        1 us ramp (us)  1 ms ramp (us)  1 ms ramp (V)
=================  ===========  =========  =========  ==============  ==============  ==============
ss_cold            300          0.532      1.847      2.03            0.00            2.19
ff_hot             313          0.440      1.946      1.90            0.00            2.38
ss_cold_rc_high    306          0.436      1.849      2.55            0.00            2.36
ff_hot_rc_low      306          0.527      1.956      1.35            0.00            2.31
sf                 373          0.496      2.020      1.33            0.00            2.07
fs                 223          0.495      1.775      2.18            0.92            2.55
=================  ===========  =========  =========  ==============  ==============  ==============

A bias start of 0 means that RDY rose before VIN passed 2.4 V. On the 1 ms ramp RDY rises with
VIN at 2.07 to 2.55 V, so it is no sign that the line can carry a load. The peak input voltage
of the bias runs was at most 4.14 V (ss_cold, 1 us ramp, 100 pF). The us_margin run at fs
starts from 1.8295 V, the 4 mA no-load case above. us_margin ramps the line to 17.5 mA, and
the shunt ends at 16.43 to 16.67 mA at every crossing.

Not run at the crossings: loadstep, startup, share, undershunt and shutdown, which are long
power-up transients with the logic, and the mismatch samples.
