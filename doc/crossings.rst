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

Every figure below is from ``make crossings`` on commit 5a83996 (``signoff sim``, the core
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

=================  ==========  =========  ==========  ========  ========  =======  ========
Corner             Input (mA)  Load (mA)  VOUT (V)    VIN (V)   Line (%)  Iq (uA)  Ceiling
                                                                                   (mV)
=================  ==========  =========  ==========  ========  ========  =======  ========
ss_cold            4           0          1.8117      2.5561    -1.69     368      296
ss_cold            4           2          1.8100      2.5518    -1.85     412      398
ss_cold            16          0          1.8127      3.6976    -2.70     509      265
ss_cold            16          2          1.8107      3.6928    -2.82     556      363
ff_hot             4           0          1.8133      2.5877    -0.47     370      276
ff_hot             4           2          1.8102      2.5867    -0.51     420      386
ff_hot             16          0          1.8152      3.8274    +0.72     510      232
ff_hot             16          2          1.8115      3.8278    +0.73     564      339
ss_cold_rc_high    4           0          1.8113      2.6101    +0.39     306      293
ss_cold_rc_high    4           2          1.8096      2.6050    +0.19     352      396
ss_cold_rc_high    16          0          1.8124      3.9073    +2.82     448      258
ss_cold_rc_high    16          2          1.8106      3.9020    +2.68     494      357
ff_hot_rc_low      4           0          1.8147      2.5213    -3.03     488      280
ff_hot_rc_low      4           2          1.8112      2.5161    -3.23     529      390
ff_hot_rc_low      16          0          1.8165      3.5832    -5.70     626      242
ff_hot_rc_low      16          2          1.8123      3.5833    -5.70     680      348
sf                 4           0          1.8092      2.5677    -1.24     395      509
sf                 4           2          1.8076      2.5615    -1.48     434      613
sf                 16          0          1.8097      3.7496    -1.33     532      472
sf                 16          2          1.8081      3.7433    -1.49     576      573
fs                 4           0          **1.8513**  2.5679    -1.23     369      66
fs                 4           2          1.8156      2.5702    -1.15     423      177
fs                 16          0          **1.9274**  3.7474    -1.39     508      30
fs                 16          2          1.8196      3.7490    -1.34     564      136
=================  ==========  =========  ==========  ========  ========  =======  ========

The line row holds at tt only, since the line is untrimmed, and R3's spread shows here: -5.70%
with low resistors at 16 mA. The peak input voltage of these power-up runs was at most 3.91 V
(ss_cold_rc_high, 16 mA).

fs with no load misses the output row at both input currents: VOUT is 1.851 V at 4 mA and
1.927 V at 16 mA against 1.836 V. With no load the OTA output reaches VIN, because the
follower's VGS grows with the pass device's VSG once both are in weak inversion, and at fs the
two thresholds are skewed the wrong way (design notes, LDO at fs with no load). It stands in
``signoff/pending`` as ``crossing_fs_no_load``. The LDO change of the design notes (Mirror
output at the ceiling) mended fs with 2 mA of load, which read 1.856 V at 16 mA before it.

At ss_cold_rc_high, 4 mA in and 2 mA load, the regulator reaches its operating point, but on
the way the pass device turns fully on at about 17.6 us, VIN falls to 1.63 V and VOUT
overshoots to 2.01 V (a rerun from the run folder with the LDO's nodes saved). No row of the
dc bench sees this, since it judges the last 4 us. It stands in ``signoff/pending`` as
``crossing_rc_high_start`` (design notes, LDO start at ss, -40 C, high resistors and
capacitors).

Loop margins
------------

Least phase margin over the input and output capacitors that each bench sweeps, in degrees.

=================  ==========  ==========  ==========  ==========  ========  ========  =========  =========
Corner             Shunt,      Shunt,      Shunt,      Shunt,      LDO,      LDO,      LDO,       LDO,
                   4 mA, 0     4 mA, 2     16 mA, 0    16 mA, 2    4 mA, 0   4 mA, 2   16 mA, 0   16 mA, 2
=================  ==========  ==========  ==========  ==========  ========  ========  =========  =========
ss_cold            57.3        55.1        55.2        53.8        60.8      57.3      63.3       53.9
ff_hot             56.0        52.2        53.4        52.9        47.1      63.4      49.2       61.5
ss_cold_rc_high    57.7        56.5        55.2        53.7        62.6      54.2      65.5       51.3
ff_hot_rc_low      56.6        50.2        54.6        54.0        47.1      63.7      49.0       62.8
sf                 57.4        53.2        55.3        53.8        59.2      57.6      60.8       54.9
fs                 none        53.5        none        54.3        none      65.9      none       70.5
=================  ==========  ==========  ==========  ==========  ========  ========  =========  =========

The load is in mA after the input current. At fs with no load neither loop is judged, because
VOUT is out of its band at the operating point.

Under-shunt comparator and bias
-------------------------------

=================  ===========  =========  =========  ==============  ==============
Corner             RUS margin   Trip (mA)  RUS max    Bias start,     Bias start,
                   (mV)                    (V)        1 us ramp (us)  1 ms ramp (us)
=================  ===========  =========  =========  ==============  ==============
ss_cold            301          0.532      1.843      2.03            0
ff_hot             321          0.438      1.938      1.90            0
ss_cold_rc_high    310          0.456      1.843      2.55            0
ff_hot_rc_low      310          0.540      1.953      1.35            0
sf                 358          0.496      2.016      1.33            0
fs                 227          0.495      1.768      2.13            0.87
=================  ===========  =========  =========  ==============  ==============

A bias start of 0 means that RDY rose before VIN passed 2.4 V. The peak input voltage of the
bias runs was at most 4.12 V (ss_cold, 1 us ramp, 100 pF). The us_margin run at fs starts
from 1.852 V, the no-load case above.

Not run at the crossings: loadstep, startup, share, undershunt and shutdown, which are long
power-up transients with the logic, and the mismatch samples.
