Crossings
=========

The sign-off corners pair each process with one end of the supply and
temperature ranges, and put the passives on the side that hurts most with it.
The crossings below take the other pairings that the specification's ranges
allow (1.62 to 1.98 V, 0 to 85 C, the kit's res and cap corners), and each
block's shortest bench is run once at every one of them. These runs are not
part of CI.

The runs come from ``make crossings``, which is::

   signoff sim benches/crossings.toml read rowdec offset hold \
     --corner ss_1v98,ff_1v62,sf_0c,fs_0c,ff_rc_high,ss_rc_low,fs_1v98 -j 2 \
     --out build/crossings

``benches/crossings.toml`` includes the sign-off configuration and adds the
seven corners, so the benches, cells and layouts are exactly those that the
sign-off uses. ``signoff sim --at`` can move the supply and the temperature of a
sign-off corner, but it takes ``res`` and ``cap`` as deck parameters and refuses
them, so the crossings with the passives turned against the transistors need
corners of their own. Every crossing is set as a corner for the same reason.

======================  =======  ======  =====  =========  ==============================
corner                  process  supply  temp   res, cap   crossing
======================  =======  ======  =====  =========  ==============================
``ss_1v98``             ss       1.98 V  0 C    high       slow and cold at high supply
``ff_1v62``             ff       1.62 V  85 C   low        fast and hot at low supply
``sf_0c``               sf       1.62 V  0 C    low        read-stability skew, cold
``fs_0c``               fs       1.62 V  0 C    high       write skew, cold
``ff_rc_high``          ff       1.98 V  85 C   high       passives slow, transistors fast
``ss_rc_low``           ss       1.62 V  0 C    low        passives fast, transistors slow
``fs_1v98``             fs       1.98 V  85 C   high       write skew, hot at high supply
======================  =======  ======  =====  =========  ==============================

The four benches and their netlists:

* ``read`` (data path) and ``hold`` (the cell in a column) simulate the
  schematics, except the keeper inside the column, which is extracted.
* ``rowdec`` (row path) simulates the schematic.
* ``offset`` (sensor) simulates the extracted comparator and ladder, with the
  row's 30 fixed-seed mismatch samples at each crossing.

The whole run first took 17 minutes on two cores on 2026-12-25. After the write
driver and the row decoder were changed for power (design notes, write drivers
and decoder trimmed for the wired power), ``read``, ``rowdec`` and ``hold`` were
run again on 2026-12-26 on the netlists of 9b4cad5, with the same corners and
``-j 7`` in place of ``-j 2``, and the comparator's offset was run again on the
present comparator (below). Every figure below comes from those runs.

Results
-------

Read, one column with keepers off (times in ns, levels in V):

==============  ===========  ==========  =========  ===========  ============  ============  ============
corner          t_access_ns  bl_final_v  rd_trip_v  bl_margin_v  bl_one_max_v  rd_one_min_v  q_zero_max_v
==============  ===========  ==========  =========  ===========  ============  ============  ============
``ss_1v98``     1.041        1.216       0.662      0.555        0.140         1.980         0.0016
``ff_1v62``     0.931        0.996       0.453      0.543        0.124         1.618         0.0015
``sf_0c``       1.075        0.971       0.513      0.457        0.126         1.619         0.0012
``fs_0c``       2.209        0.879       0.644      0.235        0.105         1.620         0.0016
``ff_rc_high``  0.541        1.322       0.485      0.836        0.159         1.975         0.0018
``ss_rc_low``   2.291        0.886       0.640      0.245        0.108         1.619         0.0012
``fs_1v98``     1.062        1.237       0.625      0.612        0.140         1.980         0.0023
==============  ===========  ==========  =========  ===========  ============  ============  ============

Row decoder (times in ns, levels in V):

==============  ===========  ============  ============  ===========  ==============  ============  ==================  ===============  ==================  ============
corner          t_clk_wl_ns  t_phase_a_ns  t_phase_b_ns  wz_at_phb_v  t_pre_after_ns  t_wl_tail_ns  t_pre_before_wl_ns  unselected_wl_v  unselected_wz_wr_v  t_timeout_ns
==============  ===========  ============  ============  ===========  ==============  ============  ==================  ===============  ==================  ============
``ss_1v98``     0.813        4.541         4.295         -0.02368     0.871           1.963         0.131               0.0016           0.00076             23.6
``ff_1v62``     0.885        3.094         5.572         -0.00632     0.910           2.588         0.168               0.0019           0.00068             15.8
``sf_0c``       1.126        2.921         5.627         -0.00103     1.103           3.036         0.295               0.0010           0.00031             14.2
``fs_0c``       0.961        5.634         2.880         0.00074      0.992           2.670         0.152               0.0014           0.00059             28.0
``ff_rc_high``  0.652        4.830         4.234         0.01106      0.699           1.754         0.124               0.0019           0.00079             25.8
``ss_rc_low``   1.252        3.248         4.936         -0.00270     1.261           3.248         0.275               0.0009           0.00041             16.2
``fs_1v98``     0.706        5.295         3.632         -0.00937     0.801           2.002         0.082               0.0019           0.00062             28.1
==============  ===========  ============  ============  ===========  ==============  ============  ==================  ===============  ==================  ============

Comparator offset, 30 mismatch samples (mV). The comparator was changed after
the run above (standard-Vt input pair, half the hysteresis current, twelve bias
strips; design notes, warning over the supply on a fast die), so the offset bench
alone was run again on 2026-12-26 with the same corners and samples::

   signoff sim benches/crossings.toml offset \
     --corner ss_1v98,ff_1v62,sf_0c,fs_0c,ff_rc_high,ss_rc_low,fs_1v98 -j 3 \
     --out build/crossings-offset

Every sample crossed both trip points, and the lowest lower trip lay 47 mV under
the tap (``sf_0c``), 103 mV inside the ramp:

==============  ========  =============  ====  =======  ================
corner          measured  vos range      mean  3 sigma  hysteresis range
==============  ========  =============  ====  =======  ================
``ss_1v98``     30        -19.6 to 17.0  0.3   31.4     22.3 to 25.8
``ff_1v62``     30        -20.3 to 16.9  -0.2  31.4     23.0 to 26.7
``sf_0c``       30        -19.0 to 17.8  0.9   31.2     27.3 to 31.0
``fs_0c``       30        -19.3 to 17.2  0.5   31.0     23.4 to 27.6
``ff_rc_high``  30        -20.2 to 16.8  -0.2  31.3     22.5 to 26.1
``ss_rc_low``   30        -19.4 to 17.5  0.4   31.2     25.9 to 29.6
``fs_1v98``     30        -20.8 to 16.4  -0.7  31.5     22.2 to 25.7
==============  ========  =============  ====  =======  ================

Hold, both stored values with the clock stopped low and, after a read of a 0 and
of a 1, high: no flip and no failed stop at any crossing. The worst low Q was
0.0126 V (``ss_1v98``), and every high Q stayed at the supply.

What failed
-----------

Offset bench at ``ff_1v62``, ``fs_0c`` and ``fs_1v98``
   In the first run, with a ramp of 80 mV either side of the tap, four samples
   gave no offset. In three of them the warning fell 33 to 36 mV under the tap on
   the rising ramp, so its lower trip, about 50 mV of hysteresis further down,
   lay below the ramp. In the fourth the operating point started on the low
   branch. The ramp now spans 150 mV either side, and all 210 samples give a
   value (table above).

Offset bench at ``sf_0c``, hysteresis near zero
   With the wider ramp and the redrawn comparator, nine samples at ``sf_0c`` gave
   a hysteresis of -0.1 to 0 mV. The saved waveform of sample 15 showed WARN
   falling slowly through half the supply on the rising ramp, rising back above
   it for about 2 ns while VREF was kicked by 5 mV, and then falling for good.
   The bench took that wobble as the lower trip. Each trip is now measured on
   its own half of the ramp, and the 30 samples give 39.1 to 48.1 mV in the
   run above.

Read at ``fs_0c`` and ``ss_rc_low``
   The read access met the 3.5 ns limit everywhere, but at 2.21 and 2.29 ns it
   missed the 2.0 ns stretch row at these two crossings. The bitline ceiling lay
   0.235 and 0.245 V above the read inverter's trip, under the 0.3 V budget,
   which the pending list already records at ss.

Row decoder at ``ss_rc_low`` and ``sf_0c``
   CLK to WL took 1.25 and 1.13 ns, over the 1.0 ns budget, which the pending
   list already records at ss (1.24 ns). The write phases kept at least 2.5 ns
   everywhere, the shortest being phase B at ``fs_0c`` (2.88 ns) and phase A at
   ``sf_0c`` (2.92 ns), and the access time-out stayed at 14.2 ns or more.
