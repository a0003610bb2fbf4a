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

Every figure below is from ``make crossings`` on commit 9ac14ad (``signoff sim``, the core
extracted and the other blocks as schematics, nominal devices, no mismatch), at 2 mA of load.
The dc, stab_shunt and stab_ldo benches ran at 4 and 16 mA of input current, us_margin over
its own ramp, and bias with its 1 us and 1 ms ramps. The dc runs of this commit still had a
200 ns step limit; the one run that it upset was rerun from its run folder with 50 ns, as noted.

DC operating point
------------------

=================  ==========  ==========  ===========  ========  ======
Corner             Input (mA)  VOUT (V)    VIN (V)      Line (%)  Iq (uA)
=================  ==========  ==========  ===========  ========  ======
ss_cold            4           1.8080      2.5518       -1.86     417
ss_cold            16          1.8085      3.6931       -2.81     560
ff_hot             4           1.8081      2.5874       -0.49     422
ff_hot             16          1.8094      3.8287       +0.76     567
ss_cold_rc_high    4           1.8077 (*)  2.6084       +0.32     261 (*)
ss_cold_rc_high    16          1.8084      3.9024       +2.69     499
ff_hot_rc_low      4           1.8091      2.5166       -3.21     531
ff_hot_rc_low      16          1.8104      3.5840       -5.68     682
sf                 4           1.8058      2.5619       -1.46     436
sf                 16          1.8059      3.7440       -1.47     578
fs                 4           1.8251      2.5703       -1.14     429
fs                 16          **1.8559**  3.7494       -1.33     571
=================  ==========  ==========  ===========  ========  ======

(*) With the 200 ns step limit this run latched off (VOUT 5.8 mV, Iq 261 uA with the LDO
off): two flip-flops changed state with the clock held low. The same deck with a 50 ns limit
regulates at 1.8077 V. The benches now use 50 ns (see the design notes, Simulation time).

The line column is VIN against 2.2 V + 100 ohm x Iin. Its row holds at tt only, since the line
is untrimmed, and R3's spread shows here: -5.68% with low resistors at 16 mA.

Note that for the kit's 5 V devices the fs models give the slower NMOS and the faster PMOS,
and sf the reverse, as the follower's VGS and the pass device's VSG show.

fs at 16 mA missed the output row: VOUT was 1.856 V against 1.836 V. The OTA output sat 81 mV
under VIN (120 mV at 4 mA), its mirror output was in triode, and the LDO lost its DC gain. The
ceiling fix in the design notes (LDO, Mirror output at the ceiling) mends it. ``signoff sim``
dc at fs, 16 mA in and 2 mA load now gives VOUT 1.8196 V (1.813 to 1.8232 V over the 8
mismatch samples) with the OTA output 136 mV under VIN, and at ff_hot 1.8115 V. With no load
fs still misses the row, which stands in ``signoff/pending`` as ``crossing_fs_no_load`` (see
the design notes, Open). The same dc at 16 mA and 2 mA load at the other crossings gives
these nominal figures after the fix:

=================  ==========  ==========  ====================
Corner             VOUT (V)    Before (V)  VIN - OTO (mV)
=================  ==========  ==========  ====================
ss_cold            1.8107      1.8085      363
ss_cold_rc_high    1.8106      1.8084      357
ff_hot_rc_low      1.8123      1.8104      348
sf                 1.8081      1.8059      573
=================  ==========  ==========  ====================

The other rows of these tables were not rerun after the fix.

Loop margins
------------

Least phase margin over the input and output capacitors that each bench sweeps, in degrees.

=================  ============  =============  ==========  ===========
Corner             Shunt, 4 mA   Shunt, 16 mA   LDO, 4 mA   LDO, 16 mA
=================  ============  =============  ==========  ===========
ss_cold            55.2          54.1           58.7        55.2
ff_hot             52.2          53.1           64.4        63.1
ss_cold_rc_high    56.7          53.2           55.9        53.2
ff_hot_rc_low      50.2          54.2           64.7        64.4
sf                 53.1          53.9           58.4        55.0
fs                 55.7          none           74.1        none
=================  ============  =============  ==========  ===========

At fs and 16 mA neither loop is judged, because VOUT is out of its band at the operating point.

Under-shunt comparator and bias
-------------------------------

=================  ===========  =========  =========  ==============  ==============
Corner             RUS margin   Trip (mA)  RUS max    Bias start,     Bias start,
                   (mV)                    (V)        1 us ramp (us)  1 ms ramp (us)
=================  ===========  =========  =========  ==============  ==============
ss_cold            307          0.515      1.845      2.00            0.39
ff_hot             308          0.426      1.940      1.92            0.26
ss_cold_rc_high    317          0.457      1.844      2.52            1.17
ff_hot_rc_low      310          0.541      1.954      1.35            0
sf                 370          0.497      2.018      1.35            0
fs                 230          0.478      1.770      2.13            1.22
=================  ===========  =========  =========  ==============  ==============

A bias start of 0 means that RDY rose before VIN passed 2.4 V. The peak input voltage of the
bias runs was at most 4.14 V (ss_cold, 1 us ramp, 100 pF).

Not run at the crossings: loadstep, startup, share, undershunt and shutdown, which are long
power-up transients with the logic, and the mismatch samples.
