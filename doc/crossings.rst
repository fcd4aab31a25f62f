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

The whole run took 14 minutes on two cores, on 2026-12-24. The offset bench was
run again at every crossing after its ramp was widened to 150 mV either side of
the tap and the comparator was redrawn (``signoff sim`` on one thread, about
6 s a sample). ``sf_0c`` was run once more after the bench began to take each trip
on its own half of the ramp, and the other six crossings, which had no wobble,
come from the run before that change. The read and hold figures come from the first run, whose keeper
was drawn with full-width stubs.

Results
-------

Read, one column with keepers off (times in ns, levels in V):

==============  ===========  ==========  =========  ===========  ============  ============  ============
corner          t_access_ns  bl_final_v  rd_trip_v  bl_margin_v  bl_one_max_v  rd_one_min_v  q_zero_max_v
==============  ===========  ==========  =========  ===========  ============  ============  ============
``ss_1v98``     1.089        1.210       0.661      0.549        0.124         1.980         0.0014
``ff_1v62``     0.930        0.995       0.452      0.543        0.111         1.619         0.0013
``sf_0c``       1.053        0.973       0.513      0.460        0.113         1.619         0.0011
``fs_0c``       2.314        0.871       0.644      0.227        0.093         1.620         0.0014
``ff_rc_high``  0.542        1.321       0.485      0.836        0.141         1.977         0.0016
``ss_rc_low``   2.402        0.880       0.640      0.240        0.096         1.619         0.0010
``fs_1v98``     1.108        1.228       0.624      0.603        0.124         1.980         0.0019
==============  ===========  ==========  =========  ===========  ============  ============  ============

Row decoder (times in ns, levels in V):

==============  ===========  ============  ============  ===========  ==============  ============  ==================  ===============  ==================
corner          t_clk_wl_ns  t_phase_a_ns  t_phase_b_ns  wz_at_phb_v  t_pre_after_ns  t_wl_tail_ns  t_pre_before_wl_ns  unselected_wl_v  unselected_wz_wr_v
==============  ===========  ============  ============  ===========  ==============  ============  ==================  ===============  ==================
``ss_1v98``     0.754        4.809         4.120         0.00028      0.804           1.964         0.278               0.0019           0.00051
``ff_1v62``     0.835        3.358         5.423         0.00005      0.829           2.437         0.321               0.0018           0.00049
``sf_0c``       1.042        3.032         5.410         0.00068      1.021           2.914         0.415               0.0013           0.00056
``fs_0c``       0.901        5.971         2.667         0.00041      0.922           2.528         0.318               0.0014           0.00050
``ff_rc_high``  0.636        5.133         3.972         0.00012      0.655           1.706         0.239               0.0022           0.00051
``ss_rc_low``   1.164        3.507         4.797         0.00032      1.137           3.107         0.436               0.0021           0.00070
``fs_1v98``     0.663        5.640         3.412         0.00006      0.749           1.927         0.233               0.0023           0.00073
==============  ===========  ============  ============  ===========  ==============  ============  ==================  ===============  ==================

Comparator offset, 30 mismatch samples (mV). Every sample crossed both trip
points, and the lowest lower trip lay 87 mV under the tap (``fs_0c``), 63 mV
inside the ramp:

==============  ========  =============  ====  =======  ================
corner          measured  vos range      mean  3 sigma  hysteresis range
==============  ========  =============  ====  =======  ================
``ss_1v98``     30        -28.2 to 20.4  -1.9  44.5     37.4 to 49.4
``ff_1v62``     30        -28.9 to 18.2  -3.3  43.7     40.5 to 51.1
``sf_0c``       30        -27.9 to 21.0  -1.5  44.6     36.3 to 48.3
``fs_0c``       30        -29.7 to 17.7  -4.1  44.0     44.0 to 63.1
``ff_rc_high``  30        -28.3 to 18.9  -2.6  43.6     39.9 to 49.7
``ss_rc_low``   30        -28.4 to 19.9  -2.2  44.3     37.9 to 50.5
``fs_1v98``     30        -30.6 to 16.5  -5.1  43.6     41.0 to 51.2
==============  ========  =============  ====  =======  ================

Hold, both stored values with the clock stopped: no flip at any crossing. The
worst low Q was 0.0126 V (``ss_1v98``), and every high Q stayed at the supply.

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
   its own half of the ramp, and the 30 samples give 36.3 to 48.3 mV.

Read at ``fs_0c`` and ``ss_rc_low``
   The read access met the 3.5 ns limit everywhere, but at 2.31 and 2.40 ns it
   missed the 2.0 ns stretch row at these two crossings. The bitline ceiling lay
   0.227 and 0.240 V above the read inverter's trip, under the 0.3 V budget,
   which the pending list already records at ss.

Row decoder at ``ss_rc_low`` and ``sf_0c``
   CLK to WL took 1.16 and 1.04 ns, over the 1.0 ns budget, which the pending
   list already records at ss (1.06 ns). The write phases kept at least 2.5 ns
   everywhere, the shortest being phase B at ``fs_0c`` (2.67 ns).
