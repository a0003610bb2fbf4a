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

Every figure below is from ``make crossings`` on commit e6dec20 (``signoff sim``, the core
extracted and the other blocks as schematics, nominal devices, no mismatch). The dc, stab_shunt
and stab_ldo benches ran at 4 and 16 mA of input current with no load and with 2 mA, us_margin
over its own ramp, and bias with its 1 us and 1 ms ramps. The dc runs use a 20 ns step, the
limit of ``share``, because with 50 ns the run at ss_cold_rc_high, 4 mA in and 2 mA load
latched off during the start surge described below (design notes, Whole logic settled into
another state).

Note that for the kit's 5 V devices the fs models give the slower NMOS and the faster PMOS,
and sf the reverse, as the follower's VGS and the pass device's VSG show.

DC operating point
------------------

The line column is VIN against 2.2 V + 100 ohm x Iin, and the ceiling column is VIN less the
LDO's OTA output, which needs about 0.11 V for the mirror output M4 to stay in saturation.

=================  ==========  =========  ==========  ========  ========  =======  ========  =========  ==========
Corner             Input (mA)  Load (mA)  VOUT (V)    VIN (V)   Line (%)  Iq (uA)  Ceiling   VOUT peak  Least VIN
                                                                                   (mV)      (V)        after EN
                                                                                                        (V)
=================  ==========  =========  ==========  ========  ========  =======  ========  =========  ==========
ss_cold            4           0          1.8110      2.5552    -1.72     620      334       1.8110     2.511     
ss_cold            4           2          1.8098      2.5508    -1.89     456      407       1.8098     2.489     
ss_cold            16          0          1.8118      3.6966    -2.72     790      303       1.8118     3.654     
ss_cold            16          2          1.8105      3.6917    -2.85     639      372       1.8105     3.639     
ff_hot             4           0          1.8115      2.5876    -0.48     581      337       1.8115     2.563     
ff_hot             4           2          1.8096      2.5852    -0.57     441      408       1.8096     2.551     
ff_hot             16          0          1.8128      3.8274    +0.72     780      296       1.8128     3.803     
ff_hot             16          2          1.8109      3.8263    +0.69     667      362       1.8109     3.793     
ss_cold_rc_high    4           0          1.8107      2.6092    +0.36     517      330       1.8107     2.575     
ss_cold_rc_high    4           2          1.8095      2.6039    +0.15     355      404       1.8095     2.544     
ss_cold_rc_high    16          0          1.8117      3.9063    +2.80     701      296       1.8117     3.868     
ss_cold_rc_high    16          2          1.8104      3.9009    +2.66     554      365       1.8104     3.848     
ff_hot_rc_low      4           0          1.8125      2.5208    -3.05     763      342       1.8125     2.489     
ff_hot_rc_low      4           2          1.8105      2.5141    -3.30     611      414       1.8105     2.481     
ff_hot_rc_low      16          0          1.8138      3.5831    -5.71     935      305       1.8138     3.556     
ff_hot_rc_low      16          2          1.8116      3.5820    -5.74     811      372       1.8116     3.547     
sf                 4           0          1.8086      2.5665    -1.29     617      546       1.8086     2.522     
sf                 4           2          1.8075      2.5604    -1.52     476      620       1.8075     2.510     
sf                 16          0          1.8090      3.7482    -1.36     797      511       1.8090     3.708     
sf                 16          2          1.8079      3.7421    -1.52     674      580       1.8080     3.696     
fs                 4           0          1.8205      2.5684    -1.22     617      126       1.8205     2.540     
fs                 4           2          1.8145      2.5689    -1.20     451      199       1.8145     2.523     
fs                 16          0          1.8329      3.7479    -1.37     790      91        1.8329     3.720     
fs                 16          2          1.8172      3.7479    -1.37     645      158       1.8173     3.706     
=================  ==========  =========  ==========  ========  ========  =======  ========  =========  ==========

The line row holds at tt only, since the line is untrimmed, and R3's spread shows here: -5.74%
with low resistors at 16 mA. Iq with no load includes the fictive load of about 250 uA, and
the iq row is judged at tt only.

Every case regulates, and no run overshoots: VOUT's peak over the whole power-up equals its
settled value to the millivolt, and VIN stays at 2.48 V or more after enable. At
ss_cold_rc_high, 4 mA in and 2 mA load, where the soft start used to let the pass device turn
fully on (VIN 1.63 V, VOUT peak 2.01 V at commit 5a83996), VIN now stays at 2.544 V or more and
VOUT peaks at its settled 1.8095 V (design notes, Pass gate runaway in the soft start).

fs with no load now meets the output row, but with little room. At 16 mA VOUT reads 1.8329 V,
3 mV inside 1.836 V, and the OTA output sits 91 mV under VIN, against the 110 mV budgeted for
the mirror output M4. It stands in ``signoff/pending`` as ``crossing_fs_ceiling`` (design
notes, Output high at light load). Before the LDO change it read 1.851 and 1.927 V at 4 and
16 mA.

Loop margins
------------

Least phase margin over the input and output capacitors that each bench sweeps, in degrees.
The last two columns are the LDO's least margin below its crossover, wherever its loop gain is
above 0 dB, with no load (pm_below_fc_deg).

=================  ==========  ==========  ==========  ==========  ========  ========  =========  =========  =========  =========
Corner             Shunt,      Shunt,      Shunt,      Shunt,      LDO,      LDO,      LDO,       LDO,       LDO below  LDO below
                   4 mA, 0     4 mA, 2     16 mA, 0    16 mA, 2    4 mA, 0   4 mA, 2   16 mA, 0   16 mA, 2   4 mA, 0    16 mA, 0
=================  ==========  ==========  ==========  ==========  ========  ========  =========  =========  =========  =========
ss_cold            58.0        54.8        55.9        53.5        64.1      54.8      63.9       51.3       21.6       24.6     
ff_hot             57.0        52.0        54.2        52.3        66.0      59.9      67.3       57.8       10.4       15.1     
ss_cold_rc_high    58.9        55.0        55.9        52.9        64.6      51.6      63.8       48.6       18.9       24.2     
ff_hot_rc_low      56.4        49.6        55.4        53.5        64.7      60.2      65.7       59.2       15.6       18.1     
sf                 58.3        52.9        56.0        53.5        65.4      55.9      65.4       53.2       12.4       15.2     
fs                 57.4        53.0        54.7        53.6        65.8      61.2      62.7       64.2       39.7       53.2     
=================  ==========  ==========  ==========  ==========  ========  ========  =========  =========  =========  =========

The load is in mA after the input current. Every crossover margin holds 45 deg. Below the
crossover the LDO with no load keeps only 10 to 25 deg at every crossing but fs, the same
conditional stability that misses the row pm_ldo_below_crossover at fast_hot (design notes,
LDO phase dip at no load).

Under-shunt comparator and bias
-------------------------------

=================  ===========  =========  =========  ==============  ==============  ==============
Corner             RUS margin   Trip (mA)  RUS max    Bias start,     Bias start,     VIN at RDY,
                   (mV)                    (V)        1 us ramp (us)  1 ms ramp (us)  1 ms ramp (V)
=================  ===========  =========  =========  ==============  ==============  ==============
ss_cold            301          0.532      1.843      2.03            0.00            2.20          
ff_hot             315          0.439      1.938      1.90            0.15            2.42          
ss_cold_rc_high    310          0.456      1.843      2.56            0.00            2.36          
ff_hot_rc_low      309          0.540      1.952      1.35            0.00            2.31          
sf                 368          0.496      2.016      1.33            0.00            2.08          
fs                 222          0.495      1.768      2.13            0.75            2.52          
=================  ===========  =========  =========  ==============  ==============  ==============

A bias start of 0 means that RDY rose before VIN passed 2.4 V. On the 1 ms ramp RDY rises with
VIN at 2.08 to 2.52 V, so it is no sign that the line can carry a load. The peak input voltage of the
bias runs was at most 4.13 V (ss_cold, 1 us ramp, 100 pF). The us_margin run at fs starts
from 1.8205 V, the no-load case above.

Not run at the crossings: loadstep, startup, share, undershunt and shutdown, which are long
power-up transients with the logic, and the mismatch samples.
