Design review
=============

The plan was reviewed before any circuit was designed, by reading it against the
specification and working concrete cases through it. A second reading found six
more cases (S1 to S6), a review of the first cut seven more (R15 to R21), a
review of the keepers seven more (R22 to R28), and a review of the plan to draw the
keeper at the column's pitch four more (R29 to R32). S7 and S8 were found later
in sign-off runs, and S9 in hand copies of a sign-off deck. Every finding is listed
below with its failing case, its severity, the fix taken and the bench or test that
covers it. "Passes" gives the state of that bench or test in the sign-off run that
the README's results table records, with the drawn cells extracted wherever a bench
places them directly. A test that is not built yet is marked so, and the item stands
in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 17 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Passes
   * - R1
     - A lower keeper gated by RD turns on only when the read is nearly over, so it
       saves 5 to 13% of the read at ff and 85 C, short of 20%.
     - high
     - The lower keeper is gated by its own sense node, precharged with PRE and
       discharged by an lvt nfet on BL.
     - ``comp`` (delay_gain_pct, rd_one_held) at ff
     - no, 7.9 % with the keeper on the schematic and 0.6 % with it drawn and
       extracted, in ``signoff sim`` runs (pending list)
   * - R2
     - A replica set by a ratio of lvt devices cancels their thresholds, so VLEAK
       rises 0 to 20 mV from 27 C to 85 C and the warning cannot assert at ff.
     - high
     - QB tied to VDD; VLEAK set by sixteen standard-Vt MP1 leakages against k lvt
       sinks, k chosen for a rise of at least two fine steps.
     - ``vleak``, ``cal`` and ``comp`` (warning_hot)
     - yes
   * - R3
     - The replica had a second stable state with VLEAK at VDD, in which every code
       warns.
     - medium
     - QB tied to VDD removes that state.
     - ``vleak`` start-up from 0 V and from a nodeset at VDD
     - yes, hand runs of ``vleak``
   * - R4
     - Comparator kicks on a node of hundreds of megohms move VLEAK by tens of
       millivolts for microseconds, so the search keeps a wrong code.
     - high
     - A decoupling capacitor keeps every kick under a fifth of a fine step, and EN
       is high for a stated settle time before RST_N rises.
     - ``cal`` (warning_after, watched until VLEAK settles)
     - yes
   * - R5
     - Process moves VLEAK more than heating does, so six uniform taps spanning all
       corners are coarser than the ff rise.
     - medium
     - Five fine taps at most half the ff rise apart, and one coarse tap above the
       slowest corner.
     - ``vleak`` table beside the taps; ``comp`` (warning_hot)
     - yes
   * - R6
     - The kit's sf and fs roles were swapped, so the hard write never ran.
     - high
     - sf at 1.62 V and 85 C for read stability, fs at 1.62 V and 85 C for writes
       and hold, written in the corners file.
     - ``write`` at fs, ``snm`` at sf, ``march`` at fs
     - partly: ``write`` and ``march`` pass at fs, ``snm`` misses at sf
   * - R7
     - Writing 1 over 0 at fs, phase A lifts Q only to about 0.9 V, so phase B
       fights a half-on MP2.
     - high
     - Write checked at fs with mismatch, long latch pfets. A write assist is the
       fallback if the ratio does not close.
     - ``write`` (write_fails) at fs, ss and sf, 30 samples
     - yes
   * - R8
     - At fs a pfet leaks more than an lvt nfet of the same size, so a held value
       can drift within microseconds.
     - high
     - Both states must hold against the off pfet at fs, 1.98 V and 85 C. The latch
       is sized by length.
     - ``hold`` (flips) at every corner
     - yes
   * - R9
     - If BL leaves D while WZ still conducts, Q of a fresh 1 loses 0.5 V.
     - medium
     - PHB rises one stage after WZ has fallen.
     - ``write`` (wz_at_phb_v), ``rowdec`` (wz_at_phb_v)
     - yes
   * - R10
     - Precharge starting at the CLK fall that closes the output register can turn a
       stored 0 into a captured 1 at ff.
     - medium
     - Precharge starts about 1 ns after the access ends.
     - ``march`` at ff; ``rowdec`` (t_pre_after_ns)
     - yes
   * - R11
     - The bitline follower stops near 0.75 V at slow corners, where a balanced
       inverter trips, so the read stalls.
     - medium
     - Read inverter skewed low, at least 0.3 V under the bitline ceiling at ss and fs.
     - ``read`` (bl_final_v, rd_trip_v)
     - no, 0.24 V at ss
   * - R12
     - EN low during the search forces WARN low, so a code that is too low is kept.
     - medium
     - The search returns to code 0 while EN is low and, after EN rises, judges
       code 0 on WARN as it stands 818 ns later, past the comparator's start-up
       (382 ns at worst over the corners, extracted).
     - ``tb/odiram_cal_tb.sv`` (EN low at reset release, one-cycle EN pulse at each
       code, a second pulse during the start-up, EN pulsed after the search);
       the logic bench around the model (EN low at reset, one-cycle EN pulses at each
       code of two searches); ``make comp-startup``
     - yes, outside a band just past the comparator's lower trip (design notes)
   * - R13
     - The logic's clock energy puts it near 135 uW, not the 60 uW budgeted.
     - medium
     - Budget raised to 300 uW, data registers clock-gated when not writing.
     - ``power`` (p_avg_uw, p_logic_uw)
     - within the limit of 350 uW, not the budget: 311.0 uW at tt in the last
       clean-clone CI run (``signoff/pending``, power_budget)
   * - R14
     - A whole-macro transient may take 10 to 30 CPU minutes a corner.
     - medium
     - 15 minutes a corner budgeted, calibration alongside the march, only needed
       nodes saved, CPU time reported for each bench.
     - CI time, README
     - partly: 10.2 and 10.6 min a corner on average in two CI runs on two cores,
       but one run at fs took 13.9 min (R17)

Second review
-------------

These cases were found by reading the plan after the first review. Each was
simulated with the shortest bench that shows it where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 17 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Passes
   * - S1
     - Repeated reads of a stored 0 leave X near VDD less a threshold after WL falls,
       so Q loses its only sink and drifts up under continuous reads at 85 C.
     - high
     - WR and WZ fall when the access ends, precharge starts with WL still high, and
       WL falls about 2 ns later, so X is discharged through the bitline every cycle.
     - ``hold_reads`` (flips, every corner), ``rowdec`` (t_wl_tail_ns)
     - yes
   * - S2
     - The hold bench used nominal cells, while mismatch decides which of 256 cells
       holds, and its corner ran at 1.62 V rather than the weaker 1.98 V.
     - high
     - Hold with mismatch samples at fs, 1.98 V and 85 C, and a static check of sink
       against pull-up current at three sigma.
     - not built yet
     - no
   * - S3
     - With keepers enabled, writes and precharge fight the keeper at fs and 1.62 V,
       and no bench writes with keepers on.
     - high
     - KEEP_N = not(keep_en and acc_rd): the upper keeper conducts only during reads.
     - ``tb/odiram_ctrl_tb.sv`` covers the gate, and ``keepers_on`` writes and reads
       one column through it at ff, sf and fs
     - yes, ``signoff sim`` runs of ``keepers_on``
   * - S4
     - Stopping the clock high during a read leaves WL and WR up and precharge off,
       so every low node in the column loses its sink.
     - high
     - The access ends at the CLK fall or on a time-out of 14 to 30 ns from an RC
       timer, whichever comes first. That one end closes the output register,
       releases KEEP_N, starts the precharge and then drops WL.
     - ``hold`` (clock_stopped_high, every corner), ``rowdec`` (access_timeout,
       write_phase_a, write_phase_b, every corner), ``tb/odiram_ctrl_tb.sv``
     - yes
   * - S5
     - The fine taps leave no room for replica and comparator mismatch, so some fast
       dies never warn when hot.
     - medium
     - Size replica and comparator for three sigma inside the fine taps, and a row
       running calibration and hot warning over mismatch samples.
     - ``cal_mismatch`` (cal_mismatch, cal_mismatch_quiet, 30 samples at ff, core
       extracted)
     - yes
   * - S6
     - The kept tap has no margin, so a later comparator kick can raise the warning
       at 27 C after calibration.
     - medium
     - The comparator has about 22 mV of hysteresis (21 to 24 mV, three times the
       largest kick), so a kept tap needs VLEAK to move that far past it before WARN
       changes.
     - ``cal`` (warning_after), ``trip_margin`` (VLEAK 2 mV short of the kept tap's
       trip, kicked by EN and a tap change, every corner at 27 C)
     - yes
   * - S7
     - A fast die calibrated at 1.62 or 1.8 V keeps code 5, where the comparator
       cannot warn.
     - high
     - Standard-Vt input pair, 22 mV hysteresis, coarse tap at 0.0375 VDD.
     - ``comp_warning_supply`` (``comp`` at ff, 1.62 and 1.8 V)
     - yes
   * - S8
     - Logic cells without junctions or wiring: 310.8 uW on the power bench,
       382.6 uW wired, at tt.
     - high
     - Search clock stopped after calibration; a written 0's bitline floats in
       phase B; smaller write-driver and decoder gates.
     - ``power_wired``, ``write``, ``march``
     - yes, 344.1 uW
   * - S9
     - Comp bench's stand-ins raise the replica row with WL; in the macro it waits
       for KEEP_N, which the drawn keepers slow, so latches decide after RD.
     - high
     - None yet.
     - not built; hand copies of ``idle``'s armed read
     - no, 5.9 % at ff

Review of the first cut
-----------------------

The first cut was read again once it ran, with its CI figures beside the plan.
R15 to R19 came from that reading, and R20 and R21 from a last reading of the
revised plan that hunted faults across its changed parts.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 17 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Passes
   * - R15
     - With the read port on and BL at VSS, QB of a stored 0 fell to 0.42 V at tt,
       under the Q side's trip, so the butterfly had no stored-0 lobe (-1069 mV).
     - high
     - MP2 widened to 12/0.4 in two fingers against MN2 at 0.42/0.7 and MN3 at
       2.52/0.15, sized at ss and fs first with the stored-1 hold at ff and fs,
       1.98 V and 85 C as a joint condition. MN2 later grew to 0.5/0.84, the same
       ratio, for its off current's spread at fs (design notes).
     - ``snm`` (read_snm, 30 samples, every corner), ``hold_mismatch``, ``read``
       at ss, ``write`` at fs
     - yes, 139 mV at fs the lowest
   * - R16
     - The keeper's sense stage tripped beside the read inverter, so the keeper
       turned on when the read was over and saved 3.9 %.
     - high
     - A sense node precharged with PRE and discharged by an lvt nfet on BL drives
       the lower keeper. An lvt gate still reacts only near 0.5 V at ff and 85 C,
       where the read inverter starts to move, so the gain stays short of 20 %.
     - ``comp`` (delay_gain_pct, rd_one_held) at ff through the real logic,
       ``keepers_on`` and ``keepers_one`` at ff, sf and fs
     - no, 0.65 % with the keeper extracted
   * - R17
     - A clean-clone CI run took 222 CPU minutes, about 200 of them in the march,
       so CI on two cores would pass its 120-minute limit.
     - high
     - The whole-macro and core benches solve with KLU; the march integrates by
       the trapezoidal rule with a 2 ns step ceiling, the cal bench with a 5 ns
       one, and the write bench by Gear with a 50 ps ceiling. Looser tolerances
       and device bypass moved figures and were not taken (design notes).
     - CI's own run on two cores, the bench times it prints
     - no: 108.7 CPU minutes in the last clean-clone run on eight cores, six runs
       at once, against 100 (82.1 and 95.3 in two earlier runs on two cores, 110.8
       to 187.8 in ten others); ``signoff/pending`` keeps ci_cpu_time
   * - R18
     - VLEAK takes about a second to settle from a supply ramp, and no row showed
       it.
     - medium
     - The settle time is measured at every corner and given in the datasheet as
       the wait from EN to RST_N.
     - the ``vleak`` settle figures in the design notes
     - measured, 5.4 s at fs; the datasheet asks for EN at least 5.6 s before
       RST_N
   * - R19
     - CAL_FAIL is not a port of the macro, so a failed search cannot be seen.
     - low
     - CAL_FAIL becomes a macro port.
     - the logic bench (``tb/odiram_logic_tb.sv``: a replica below every tap must
       end in code 5 with CAL_FAIL high, and every other position with it low)
     - yes (logic bench on the model)
   * - R20
     - A self-timed end made in the row decoder alone would not reach the
       precharge, the output register or KEEP_N, so with the clock stopped high
       after a read the keepers would hold BL at VDD.
     - high
     - One end-of-access signal, made in one place, closes the output register,
       releases KEEP_N, starts the precharge and then drops WL.
     - ``hold`` (clock stopped high after a read of a 0 and of a 1, KEEP_EN high,
       every corner), ``keepers_on``
     - yes
   * - R21
     - A self-timed end of about 8 ns at tt would come at about 5.5 ns at ff and
       cut write phase B under 2.5 ns.
     - medium
     - The time-out is longer than the clock's high half at the fastest corner, so
       the CLK fall ends every normal access.
     - ``rowdec`` (access_timeout, write_phase_a, write_phase_b, every corner)
     - yes

Review of the keepers
---------------------

With the corners closed and the core drawn, the keepers' gain was read against the
plan, and R22 to R28 came from that reading. The reviewer found the upper keeper's
gating by ``keep_n`` and the arming at the falling clock edge sound, and preferred
the clocked form, which has no static bias and holds its decision while its strobe
is low.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 17 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Passes
   * - R22
     - ``comp_gain`` (0.65% drawn, 7.9% on the schematic, limit 20%) was filed as
       out of reach, but every attempt kept a gate on BL. With an ideal threshold
       and a 20 ps lag the read at ff is 20 to 45% shorter for thresholds of 0.45
       down to 0.30 V.
     - high
     - A clocked double-tail latch in every column compares BL with a reference
       and drives the lower keeper, fired by a replica bitline, running only while
       the keepers are armed.
     - ``comp`` at ff with the keeper, the replica bitline and the reference
       extracted; ``keepers_one`` at ff, sf and fs; ``sense_threshold``
     - no: 4.45% at ff extracted (``comp_gain`` in ``signoff/pending``);
       ``keepers_one`` and ``sense_threshold`` yes
   * - R23
     - The drawn keeper put 4.2 fF of wiring on its dynamic sense node.
     - high
     - The latch is drawn as a mirror about its input pair, BL rides between the
       supplies and DA and DB take bottom rows of their own; the gain is judged
       extracted, and the design notes give it beside the schematic's.
     - ``comp`` with the keeper extracted; design notes (the drawn latch's offset
       and speed)
     - no: each latch node still carries 6 to 13 fF of the one-row drawing's wire
   * - R24
     - An auto-zeroed inverter on BL has a gain near 10, parks near 0.95 V and
       turns the keeper on over 0.17 V of BL, so a stored 1 leaves the keeper's gate
       0.3 to 0.5 V under VDD.
     - high
     - The clocked form was built. A biased amplifier was tried and rejected: its
       output rested near 1.55 V, so the keeper conducted in every armed read
       (design notes, clocked bitline sense). The latch's second stage holds the
       keeper's gate at VDD until the fire.
     - ``keepers_one`` (30 samples at ff, sf, fs); ``sense_threshold``
     - yes: ``keepers_one`` (no flip in 90 samples); ``sense_threshold`` (15.1,
       58.5 and 65.0 mV at ff, sf and fs)
   * - R25
     - A bias that runs while the keepers are armed stays on if the clock stops
       after an armed hot read and EN then falls.
     - high
     - The latch has no bias: its tail is opened only by KEEP_N, which is high
       unless ``keep_en``, the arm and a read are all high, and ``keep_en`` is the
       kept warning gated by EN, so EN low raises KEEP_N at once. The reference's
       divider is cut by EN.
     - ``idle``, whose second case starts from an armed hot read with the search
       state of a calibration at 27 C, stops the clock high and drops EN
     - yes: 3.00 uA quiet and 2.96 uA armed at ff, limit 5 uA
   * - R26
     - A latch against a reference near 0.25 V has a 90 mV window above a stored
       1's 0.16 V, needs a pfet pair sized for its offset, and its tail edge kicks
       BL and a bare reference by 60 to 120 mV.
     - high
     - A 2/0.35 pfet pair; the tail opened by KEEP_N about 0.2 ns before the
       precharge lets go, so the kick on BL is absorbed; the reference from a
       divider that runs whenever EN is high, with 1 pF of MIM. The stored-1 lift
       was traced by device (design notes, stored 1's bitline lift, by device) but
       not reduced: holding the precharge through WL's edge took 0.10 V off it and
       0.17 ns onto the read at ff.
     - ``sense_threshold`` over 30 samples at ff, sf and fs; ``read`` at ss with
       the latch's load; ``keepers_one``
     - yes: ``read`` (2.43 ns at ss), ``keepers_one``, ``sense_threshold``
   * - R27
     - A replica bitline of two cells fires too late for the keeper to be on by
       0.40 V at ff.
     - high
     - Four cells holding 0 and twelve idle access devices on the replica
       bitline, a replica row with a row's sixteen gates, and the detector and
       strobe buffer inside the timed path.
     - ``comp`` at ff; the gain at sf and fs from ``make comp-skew``
     - no: 4.45% at ff, 2.97% at sf and 22.0% at fs, extracted
   * - R28
     - An auto-zero switch of pfet leaks into its gain node during a long access.
     - medium
     - No auto-zero switch: the clocked latch holds its decision in its
       cross-coupled second stage until FIRE_B returns high.
     - ``hold`` (clock stopped high with ``keep_en`` high)
     - yes, at every corner

Review of the compact keeper
----------------------------

The plan to draw the keeper at the column's pitch was read by hand estimates
against the comp bench's armed read at ff and the budget of the keeper gate's latest
useful time. Four findings held.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 17 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Passes
   * - R29
     - ``comp`` at ff with the compact keeper extracted. The schematic latch took
       110 ps with no wire, so 2 fF a node lands near 145 to 165 ps against the 150
       ps that 20% leaves, and sixteen cells put FIRE_B over about 206 um.
     - high
     - The latch was resized before drawing (three 2 um hvt tail devices, 0.84 um
       stage-2 inputs sharing their diffusion with the latch devices, 0.42 um
       precharge and latch pfets, a 0.5/1.5 um clock inverter): 62 ps on the
       schematic and 100 ps with 2 fF on every internal node. Drawn in four tiers,
       11.3 um wide, the latch's nodes carry 0.8 to 6.5 fF and it decides in 151 ps
       in the same hand deck. FIRE_B's far column was estimated, not simulated, at
       about 1 ps behind the near one on a 1 um met2 track driven from the middle.
     - ``comp`` at ff prints the fire and FIRE_B to the keeper's gate; design notes,
       keeper drawn at the column's pitch
     - no: 169 ps in ``comp``, where the stored 0 is only 26 mV over VREFK at the fire
   * - R30
     - ``keepers_one`` and ``sense_threshold`` with a stiff reference and a symmetric
       latch. The margins rested on the tails' kick of VREFK and the one-row
       drawing's offset; without them the threshold sat under a stored 1's bitline.
     - high
     - VREFK at 6/40 of VDD (0.297 V at 1.98 V, 0.243 V at 1.62 V), inside the window
       between a stored 1's highest bitline and 0.40 V at ff, sf and fs. The mean
       offset is +19.9, +16.8 and +10.9 mV with a sigma of 18.2, 8.0 and 13.2 mV; the
       15 mV sigma is not met at ff. The row decoder releases the precharge later so
       that less of the tails' rise reaches a floating bitline.
     - ``sense_threshold`` and ``keepers_one`` at ff, sf and fs, 30 samples; design
       notes, threshold set by the reference's tap
     - yes: 9.6, 31.8 and 22.9 mV, no flip
   * - R31
     - Back-to-back armed reads of sixteen 0s at ff. The 1 pF reference's 64 mV kick
       recovers over 90 ns, so VREFK at the fire fell from 0.298 to 0.264 V over five
       reads.
     - medium-high
     - About 10 pF of MIM on VREFK (four 35 x 35 um plates in ``senseref``): a 6.7 mV
       kick with a 0.43 mV spread over five reads.
     - ``vrefk_history`` at ff (the ``vrefk`` bench, extracted), 10 mV at most
     - yes
   * - R32
     - ``comp`` and the macro's armed read after the redraw. Fire time, VREFK and the
       latch's delay are one budget: a stored 0 at least 50 mV over the threshold and
       a stored 1's highest bitline three sigma under it at the fire.
     - medium-high
     - ``comp`` prints both bitlines and VREFK at the fire (0.331, 0.188 and 0.305 V
       at ff), and the armed read of the ``idle`` bench prints the fire after WL0 in
       the macro. The stored 1's side holds; the stored 0's 50 mV does not, since the
       ``sense_threshold`` window at ff puts the threshold near 0.32 V. A fire 51 ps
       later gave 13.7%.
     - ``comp`` at ff; ``make comp-skew``; ``idle`` at ff
     - no: 26 mV at ff; ``comp_gain`` stays in ``signoff/pending``
