Design notes
============

Each entry is a failure met while designing Odiram, with its cause and the fix
taken. Figures come from schematic simulations at the corner named.

Bitcell and column
------------------

Rebalanced cell for a read margin
   With MP2 at 1.26/0.5 QB fell to 0.42 V at tt during a read and the butterfly had
   no stored-0 lobe (read_snm -1069 to -878 mV). Q has no pull-down, so in a read
   it rises to X through MN1, and X is set by MN2 against MN3. The cell now has a
   wide MP2 (12/0.4, two fingers on a shared QB drain), a longer MN2 (0.42/0.7), a
   wide MN3 (2.52/0.15, two fingers) and a longer MN1 (3.0/0.35). The attempts, all
   on the schematic, nominal DC runs unless stated:

   * MP2 4/0.3, MN2 0.42/0.5: read margin -31 mV at ss, stored-1 sink at ff only
     0.08 of the pull-up.
   * MP2 8/0.3, MN2 0.42/1.0, MN3 2.52: 202 mV at ss, 182 mV at fs, but X of a
     stored 1 rose to 0.18 V through the 3/0.15 MN1 and starved MN2's sink.
   * MN1 at 0.25 and 0.35 um cut its drain-induced leakage into X 15 times at ff
     and brought X of a stored 1 to about 0.03 V.
   * A single-finger MP2 leaked about 2 pA into QB through its drain sidewall at
     fs, 1.98 V and 85 C, more than MN2 sinks. Two fingers on a shared drain
     removed it.
   * Final cell: ``snm`` with 30 samples gives 234, 206, 234, 291 and 148 mV as
     the least sample at tt, ss, ff, sf and fs, and 145 mV mean less three sigma
     at fs, the worst corner. ``read`` gives 0.96, 2.26, 0.50, 0.98 and 2.01 ns,
     ``write`` (30 samples at fs, ss and sf), ``hold``, ``hold`` at 1.98 V on ff
     and fs, ``hold_reads`` and ``hold_mismatch`` have no failure. MN2 later grew
     to 0.5/0.84 (sink spread of a stored 1 at fs, below).

Butterfly op by transient fallback
   The Q half-cell curve is nearly vertical at its trip because Q rests on
   femtoamps, and four to seven points of the DC sweep converged only through
   ngspice's transient op, off by up to 0.3 V. The 1e15 ohm "open" resistor also
   injected about a femtoamp into Q. The bench now ramps QB over 1000 s in a
   transient with the resistor at 1e18 ohm, which agreed within 1 mV with a
   two-dimensional current grid at ss.

Sink spread of a stored 1 at fs
   The hold_sink_margin row (the access device's sink less every other current
   into a stored value's low node at half the supply, mean less three sigma over
   30 samples at fs, 1.98 V) gave -0.015 pA, though its least sample was 0.16 pA
   (CI). A stored 1's QB is held low only by MN2's off current, which spreads
   like an exponential of MN2's threshold mismatch: the samples had a mean of
   0.34 pA and a sigma of 0.12 pA, so the mean less three sigma stays below zero
   at any current with that relative spread, and a new ratio at the same area
   would only scale it. MN2 went from 0.42/0.7 to 0.5/0.84, the same ratio with 43 % more
   area, which narrows the spread: +0.085 pA with the least sample at 0.27 pA
   (hold_mismatch, ``signoff sim`` at ff and fs, 30 samples). In the same
   scratch runs the read margin at fs, mean less three sigma, fell from 145 to
   139 mV, the read at ss went from 2.43 to 2.36 ns, and the write bench (30
   samples at fs, ss and sf) still had no failure.

Long MN2 against a floating bitline
   A 3 to 5 um MN2 gave a static read margin of 179 mV at ss, but its gate
   charge lifted a floating bitline by 0.19 to 0.47 V on a stored-1 read, enough
   to flip RD at ss and sf, and a stored-0 read took 4.2 ns at fs. MN2 went back
   to 0.42/0.5. The static butterfly with the bitline at VSS then has no Q-low
   lobe (see the pending list), while the read bench shows Q of a stored 0 moving
   by at most 10 mV during a read at every corner.

Native-input read inverter
   An nfet_03v3_nvt input brought the read inverter's trip down to 0.27 V at ss,
   but it drew 28 to 50 uA per column with the bitline at VSS. The inverter uses an
   lvt input instead, which trips near 0.64 V at ss and leaves 0.24 V under the
   bitline ceiling, short of the 0.3 V budget.

Read inverter's trip and the bitline's load
   The budgets ask for 0.3 V between the bitline's ceiling and the read
   inverter's trip at ss and fs, and for 25 fF on the bitline. Copies of the
   read bench at ss (1.62 V, 0 C) and fs (1.62 V, 85 C), schematic with the
   keeper extracted, each with a forced-triangle deck of a whole column for the
   bitline's capacitance at the trip (as in the model bench), gave:

   ===========================  =========  =========  ========  =======  ========
   read inverter, column        margin at  margin at  C_BL at   access   note
                                ss, V      fs, V      ss        at ss
   ===========================  =========  =========  ========  =======  ========
   lvt 2.0/0.15, hvt 0.42/1.0   0.242      0.317      57.8 fF   2.36 ns  kept
   pull-up length 2.0           0.235      0.317      61.4 fF   2.51 ns
   pull-up length 0.5           0.208      0.302      56.0 fF   2.33 ns
   pull-down 1.0 um             0.197      0.251      55.7 fF   2.88 ns
   pull-down 4.0 um             0.274      0.345      61.7 fF   2.09 ns
   pull-down 6.0 um             0.285                 65.6 fF   2.01 ns
   pull-down 8.0 um             0.288                 69.6 fF   2.01 ns
   precharge nfet 0.42 um       0.243                 57.5 fF   2.34 ns
   column without its keeper    0.256                 48.9 fF   2.08 ns  analysis
   ===========================  =========  =========  ========  =======  ========

   A wider lvt pull-down brings the trip towards the lvt threshold at ss and
   0 C (0.58 V with 8 um) while its gate lowers the ceiling, so the margin stops
   near 0.29 V; the hvt pull-up's length barely moves the trip. The native input
   (above) reaches 0.27 V of trip at 28 to 50 uA a column. The kept inverter
   stays: every wider pull-down adds to a bitline already over its budget, and
   its leakage into RD at ff was not measured.

   The bitline cannot reach 25 fF with sixteen cells on it: a selected cell adds
   about 9 fF and each idle one 1.5 fF (model bench), 31.5 fF in all, before the
   12 fF of wire, the keeper's 9 fF (the difference with the keeper taken out)
   and the inverter and precharge. The three levers on the column's own devices
   (pull-up length, pull-down width, precharge width) save at most 2.1 fF, each
   at a cost in margin or access.

Keeper sense load gated by KEEP_N
   With the sense stage's pull-up gated by KEEP_N, SENSE could stay low from the
   previous read and fire the keeper at the start of the next one. The load's gate
   now sits on VSS, so SENSE always returns high while the bitline is precharged.

Keeper that fires with the read inverter
   The first keeper's sense stage (an lvt nfet of 2 um against an hvt 0.42/4 load)
   let SENSE cross half the supply 447 ps after WL, with BL already at 0.59 V, so
   the keeper turned on as RD fell and saved 2.8% at ff (hand run below) and 0.74%
   in ``comp`` at ff with the keeper extracted. The long load's channel put about
   10 fF on SENSE. The hand runs below are the read bench at ff, 1.98 V, 85 C with
   the keeper on the schematic and KEEP_N driven low through a kit buffer 1 ns
   before WL, without mismatch. The read with the keepers held off takes 0.503 ns.

   * Sense trip. A dynamic SENSE precharged through PRE (an inverter inside the
     keeper) and discharged by the lvt nfet, with two skewed inverters to the
     keeper's gate, saved 1.7%. SENSE still crossed half at 464 ps, with BL at
     0.59 V. A cascode on the sense nfet (0.6%), a 3 um pfet in the first inverter
     (0.2%) and a half-latch on SENSE (0.4%) did no better.
   * Keeper size. Keepers of 2 um with a 4 um sense nfet and the old load saved
     5.4% of a read that their drains had slowed from 0.503 to 0.535 ns. Keepers
     of 4 um behind the inverter chain lost 0.6 to 1.2%.
   * Keeper gating. The dynamic SENSE drives the lower keeper directly and the
     upper keeper is 2 um wide, so MID stays near VDD when the lower one opens.
     This saved 9.5% (0.455 ns, SENSE at half 378 ps after WL with BL at
     0.55 V). A 1 um sense nfet saved 4.1%. A 3 um one saved 8.5% but lifted BL of
     a stored 1 to 0.25 V and let SENSE sag to 1.49 V. A 1.26 um lower keeper
     saved 9.6%. This is the keeper now used, with a 2 um sense nfet.

   The limit is the sense device. A 1 um nfet_01v8_lvt at ff and 85 C conducts
   0.06 uA at 0.3 V, 0.42 uA at 0.4 V and 2.6 uA at 0.5 V (DC sweep, schematic).
   Swinging even a femtofarad node within 50 ps takes tens of microamps, so any
   gate on BL reacts near 0.5 to 0.55 V. The read inverter has the same device
   and RD crosses half when BL is near 0.62 V, so the keeper can lead it by only
   60 to 100 ps. The nfet_03v3_nvt conducts 34 uA at zero gate voltage at ff and
   gives no threshold between a stored 1's lift (0.15 V at ff) and 0.3 V. A 20%
   gain would need a biased or clocked sense, such as an offset-cancelled
   inverter or a latch fired a fixed time after WL, at the cost of a bias current
   or a timing signal for every column.

Sense node wiring in the drawn keeper
   The keeper drawn from the new netlist by the core's row drawer puts 4.2 fF of
   wiring on SENSE (1.4 fF to BL, 1.4 fF to VDD, 0.7 fF to VSS) and 3.4 fF on BL.
   SENSE is a dynamic node of about 3 fF that the sense nfet discharges with a few
   microamps, so ``comp`` at ff fell from 7.9% with the keeper on the schematic to
   0.6% with it extracted, and the read with the keepers held off slowed from
   0.499 to 0.544 ns. A hand run of the read bench at ff with the extracted keeper
   and the 1.4 fF from BL to SENSE removed still saved only 3.2%. SENSE must be
   drawn as a short local net between the sense nfet, the precharge pfet and the
   lower keeper's gate, away from BL and the supply tracks.

Sense node sags in a long access
   SENSE floats during an access. With a stored 1 at ff and 85 C it is coupled up
   to 2.15 V as WL rises and then sags by 15 to 20 mV/ns while BL sits at 0.16 V,
   until the keeper opens and RD falls about 30 ns after WL (a ``keepers_one`` run
   held open for 40 ns, one mismatch sample, keeper drawn and extracted). At
   50 MHz the access lasts 10 ns and SENSE ends no lower than 1.93 V over 30
   samples, so the keepers are safe only while every access ends within about
   20 ns. The time-out that ends an access when the clock stops high must stay
   under that, or SENSE needs a weak holder that does not load it.

   With the access held open for 30 ns after the clock edge (hand runs of the
   ``keepers_one`` deck, 30 mismatch samples, keeper drawn and extracted), RD fell
   in 13 of 30 samples at ff, the earliest 24.8 ns after the edge, and in none at
   sf or fs (SENSE no lower than 1.70 V at fs). The time-out ends a stopped access
   15.2 ns after the edge at ff and 14.7 ns at sf (``rowdec``, signoff sim,
   schematic), so no weak holder is needed. At fs the time-out is 29.6 ns and no
   sample fell within 30 ns.

Clocked bitline sense
   The gate on BL was replaced by a double-tail latch in every column that compares
   BL with a reference and drives the lower keeper's gate, fired by a replica
   bitline (``strobe``: cells holding 0 on their own bitline, a detector and a
   buffer to FIRE_B) and referred to a divider that runs whenever EN is high
   (``senseref``: 34 res_high_po strips, VREF at 4/34 of VDD, 0.233 V at 1.98 V,
   with about 1 pF of MIM on it). The attempts, all at ff, 1.98 V and 85 C, with
   the threshold (the BL level at which the latch turns the keeper on), the lag
   from the strobe to the keeper's gate, the gain, the stored 1's highest bitline
   and the current while armed:

   * Double-tail latch with its first stage's tail on FIRE_B and a complementary
     second stage reset through pfets gated by the first stage's outputs (hand
     decks, schematic). With an ideal strobe the read was 33 to 37% shorter, but
     the second stage began to regenerate before the first had decided, so some
     stored 1s turned their keeper on (``keepers_one`` deck by hand: 1 of 3
     samples flipped at ff, 1 of 10 at fs). The latch's threshold spread by 33 to
     48 mV (one sigma, 20 samples); a 0.5 um second stage took it to 21 mV and the
     gain to 18 to 22%. The tail's edge lifted a stored 1's bitline by 48 mV and
     sixteen tails moved a bare reference by 40 mV.
   * A pfet StrongARM with an inverter to the keeper's gate (hand decks,
     schematic): threshold spread 21 to 27 mV, a lag near 250 ps, 16% at ff.
   * A biased form, an amplifier biased by KEEP_N with a mirror load (hand deck,
     schematic): the keeper's gate rested near 1.55 V, so the keeper conducted in
     every armed read and lifted a stored 1's bitline; rejected without a gain
     figure.
   * Second stage driven by the first stage's outputs through nfets, tail on
     FIRE_B (hand decks, schematic): threshold spread 10 to 23 mV, but the tail's
     edge lifted BL by up to 85 mV.
   * The form now used: the first stage's tail opened by KEEP_N while the
     precharge still holds BL, resets and an equaliser on FIRE_B, and a second
     stage precharged high and pulled down through nfets driven by DA and DB.
     Threshold spread 22, 15 and 12 mV at ff, fs and sf (20 samples, hand decks,
     schematic), centred on VREF. In ``comp`` (signoff sim at ff, schematic) it
     first gave 14.0%: the bench released the precharge 0.5 ns before KEEP_N fell,
     so the tails' edge lifted every bitline by 45 mV and VREF by 40 mV, and the
     latch fired with BL at the reference and decided off. With KEEP_N 0.2 ns ahead
     of PRE, as the control gate and the row decoder order them in the macro
     (``rowdec`` deck by hand at ff: KEEP_N 0.21 ns, PRE 0.41 ns and WL 0.66 ns
     after CLK), and VREF at 0.228 V, a hand run of the comp bench's hot deck gave
     30.6% (0.339 against 0.489 ns), the keeper's gate falling with BL near 0.40
     V, a stored 1's bitline at most 0.19 V. In that run the replica's row line rose
     0.12 ns before the selected word line, because it carried four cells' gates
     against a row's sixteen; with the replica row given sixteen gates and a row's
     wire the fire came about 110 ps later and ``comp`` gave 14.3%, and with 12
     idle access devices on the replica bitline in place of 24 16.3% (0.409
     against 0.489 ns; signoff sim at ff, schematic). The replica now used is set
     for its drawn wire (replica bitline drawn in one row, below) and fires too
     early on the schematic, where ``comp`` gives -1.2% (0.493 against 0.487 ns,
     signoff sim at ff, schematic). Each latch draws 162 uA from KEEP_N's fall to
     the fire (isolated deck, schematic, with the hvt tail; 168 uA extracted) and
     almost nothing after it decides, about 4 pJ a read for sixteen
     columns with the 0.7 ns between KEEP_N and the fire in the macro at ff, or
     near 100 uW at 25 million armed reads a second, an estimate from these
     figures only; the currents of the earlier forms were not measured. The
     keepers are armed only when the die is hot, so ``power_avg`` at tt does not
     carry it.

Stored 1's bitline lift, by device
   Hand runs of the read bench's deck at ff (1.98 V, 85 C, keepers held off, the
   keeper extracted) put a stored 1's bitline at 0.106 V 0.1 ns after WL crosses
   half, 0.133 V 0.2 ns later and 0.134 V at most. Held at VSS by the precharge
   until 0.1 ns after WL's edge, the bitline rose only to 0.041 V, so about 0.10 V
   of the lift is the selected MN3's channel charge and overlap as WL rises. With
   WR held low the lift was 0.096 V, so WR's edge through MN2 and X adds about
   0.04 V. The armed latch adds about 0.10 V more (``keepers_one`` at ff: 0.238 V
   over 30 samples, extracted), from its tail's and its first stage's edges through
   the pair and the drawn wire between BL, TAIL and DA. Holding the precharge
   through WL's edge was not taken: in the same deck it delayed the read of a 0 from
   0.545 to 0.716 ns, and at ff the narrow side of the sense's window is 0.40 V less
   the drawn latch's threshold, not the lift.

The drawn latch's offset and speed
   Drawn by the core's row drawer and extracted, the same latch never turned the
   keeper on in ``comp`` at ff (-5.9%, on 0.565 against off 0.533 ns). An isolated
   deck of one keeper with BL and VREF held (VREF 0.28 V, KEEP_N low, one fire,
   schematic beside extracted in one run at ff) shows why:

   * The common-centroid pair gave DB two outer drain strips and both dummies'
     diffusion against DA's single centre strip, so DB rose more slowly and the
     extracted latch stayed off even with BL at 0.40 V. The pair is now drawn with
     each side's two fingers about its own drain strip and shorted dummies on the
     tail.
   * FIRE_B still coupled 1.22 fF into DB and 0.71 fF into DA, and KG carried
     13.5 fF of wire against 10 fF on OUTA, so the extracted latch decided only
     with BL between 0.40 and 0.45 V, 290 to 325 ps after the fire, against 85 to
     98 ps on the schematic. Buffering KG through two inverters left OUTA and the
     latch node at 14 fF each with 4 fF between them, and decisions took 450 to
     500 ps; spacing the drawer's tracks twice as far apart added wire.
   * The latch is now drawn as a mirror about its input pair, each side's reset,
     half of a split equaliser, stage-2 input and latch half in the same place on
     its own side, with the keeper pair beside the input pair, a stronger second
     stage (1 um latch devices, 2/0.3 inputs, 0.84 um precharge) and a clock
     inverter sized for the 13 fF FIRE line. Extracted, it turns the keeper on
     with BL between 0.34 and 0.36 V against VREF at 0.28 V, 300 to 330 ps after
     the fire, against 113 ps on the schematic, with the hvt tail and clock pfet
     (standby leakage of the latch, below); BL carries 6.0 fF of the cell's wire.
     With it ``comp`` at ff with the keeper, the replica bitline and the reference
     extracted gave 3.07% (0.528 against 0.545 ns, signoff sim in a clean-clone CI
     run), 2.76% at sf and 19.8% at fs (``make comp-skew``: 1.032 against 1.061
     ns, 1.729 against 2.157 ns), where the slower read leaves the lag a smaller
     share, and ``keepers_one`` put the drawn latch's offset at 68, 78 and 55 mV on
     average at ff, sf and fs (30 samples each, extracted).
   * KG and OUTA then ran side by side across the mirrored cell with 6 fF between
     them, and FIRE beside KG with 4 fF. Drawn with the supplies on met1 rails
     under the row, one stub a group up to the supply tracks, and OUTA, KG and FIRE
     each on a row of its own with an empty row between, KG carries 13.1 fF and
     OUTA 11.7 fF, 4.4 fF of it between them, now mostly at the devices' own
     contacts; the extracted latch turns the keeper on with BL between 0.32 and
     0.34 V against VREF at 0.28 V, 285 to 310 ps after the fire, and ``comp`` at
     ff gives 4.45% (0.525 against 0.549 ns, clean-clone CI run, extracted), 2.97%
     at sf and 22.0% at fs (``make comp-skew``), and ``keepers_one`` puts the offset
     at 30, 54 and 40 mV on average at ff, sf and fs (30 samples each). Every sense
     node still carries 6 to 13 fF of wire, against none on the schematic, and the
     lag alone puts the keeper's turn-on near 0.6 V of BL at ff. The gain needs a
     compact two-row drawing of the latch, with its nodes of 1 to 2 fF, which the
     core's drawer does not make.

Keeper drawn at the column's pitch
   The one-row keeper was 42.4 um long, and every latch node crossed it, so the
   extracted latch decided 266 ps after the fire against 107 ps on the schematic
   (hand deck at ff, 1.98 V, 85 C: one keeper with fifteen more on FIRE_B, FIRE_B
   from a 24/8 um inverter, VREF held at 0.233 V, BL ramped as a stored 0 of the read
   bench, 0.33 V at the fire; FIRE_B through half to KG through half). The same deck
   with 2 fF on one internal node at a time, on an earlier sizing of the schematic
   latch, showed where the time goes: 2 fF on DB alone added 38 ps, on KG 12 ps, on SB
   11 ps and on each other node under 2 ps, since a stored 0 leaves DB the faster side and DB must charge to an
   nfet threshold before stage 2 moves. So the latch was resized first (three 2 um hvt
   tail devices, stage-2 inputs 0.84/0.15 sharing their diffusion with 0.84 um latch
   devices, 0.42 um precharge and latch pfets, a 0.5/1.5 um clock inverter): 62 ps on
   the schematic, 100 ps with 2 fF on every internal node and 118 ps with 3 fF.

   ``layout/draw_core.py`` now stacks the keeper in four tiers, each a row of devices
   under its own met2 channel: the input pair with its tail, the n devices of both
   stages (resets and the split equaliser in one diffusion, each of DA and DB on two
   strips), the second stage's pfets with the keeper pair and the dummy, and the clock
   inverter. A net in more than one channel is joined by a met3 spine. The cell is
   11.31 x 23.04 um, under the 12.9 um pitch. Its own wire, from Magic's extraction
   of the cell before and after (femtofarads, every coupling added to the node):

   ======  ========  =======
   node    one row   tiered
   ======  ========  =======
   DA      6.19      4.05
   DB      7.13      4.97
   SA      3.42      0.84
   SB      2.38      0.77
   OUTA    11.67     6.44
   KG      13.10     6.48
   FIRE    11.10     5.10
   FIRE_B  12.88     6.25
   TAIL    11.73     6.07
   BL      7.00      4.67
   ======  ========  =======

   The extracted latch decides in 151 ps in the same deck. DA and DB still carry 4 to
   5 fF on the tracks and spines that join their two tiers, and OUTA and KG 2 fF
   between each other.
   With sixteen cells side by side FIRE_B runs about 206 um; driven from the middle
   on a 1 um met2 track (about 13 ohm to the far end, eight cells of about 12 fF each
   and 20 fF of wire) the far column fires about 1 ps after the near one, an Elmore
   estimate that was not simulated. The benches keep their 15 fF estimate for FIRE_B.

Hvt tail in fingers
   The tail was first written as one 6 um hvt pfet with two or three fingers. At ff and
   85 C ngspice stopped on the kit's bin for 5 to 7 um (u0 negative and Dsub negative in
   its parameter check), while the same width as one finger ran. The tail is three 2 um
   devices, which also keeps the tier 2 um tall.

Reference kicked by sixteen tails
   With 1 pF on the divider's 89 kohm, the sixteen tails opening at KEEP_N's fall
   lifted VREFK by about 64 mV at ff, and the divider recovers over 90 ns, so the
   level at the fire depended on the reads before. The ``vrefk`` bench (five armed
   reads of sixteen 0s at 50 MHz, keepers and reference extracted, ff) gave VREFK at
   the fire falling from 0.298 to 0.264 V over the five reads, a spread of 34.7 mV and
   still falling. With four 35 x 35 um MIM capacitors (about 10 pF) the kick is
   6.7 mV and the spread 0.43 mV (``vrefk_history``, the project's own row, 10 mV at
   most). The reference now settles in about 6 us after EN (five time constants of
   128 kohm and 10 pF, an estimate), from above, which only keeps the keepers off;
   EN already waits seconds for VLEAK.

Threshold set by the reference's tap
   The kick had set the threshold by accident: with a stiff reference at 4/34 of VDD
   (0.233 V at 1.98 V) the latch's threshold fell under a stored 1's bitline, and
   ``keepers_one`` at ff and fs turned keepers on for stored 1s (with KEEP_N buffered
   in the cell, below). The threshold now
   sits by design in the window that the ``sense_threshold`` row judges, between a
   stored 1's highest bitline (0.27, 0.21 and 0.20 V at ff, sf and fs, 30 samples
   each) and 0.40 V. The divider is 40 strips with VREFK at the sixth from the
   footer, 0.297 V at 1.98 V and 0.243 V at 1.62 V; the drawer takes a tap only at an
   even strip, so 5/34 was not available. Over 30 samples at ff, sf and fs the mean
   offset is +19.9, +16.8 and +10.9 mV with a sigma of 18.2, 8.0 and 13.2 mV, and the
   margin 9.6, 31.8 and 22.9 mV (signoff sim, extracted). With 0.15 um stage-2 inputs
   a tap at 6/38 (0.313 V at 1.98 V) left 0.02 mV at ff and 6/36 missed by 14 mV,
   since the window at ff is only 130 mV wide for a spread of 18 to 21 mV.

Tail kick on a floating bitline
   A stored 1's highest bitline at ff was 0.28 to 0.34 V in ``keepers_one`` with the
   stiff reference, against 0.134 V with the keepers held off. Two kicks make most of
   it. The tails rise after the precharge has let go of BL, so the pair's gate
   charge lifts the floating bitline by 40 to 75 mV before WL rises; with the bench's
   precharge released 0.4 ns after KEEP_N instead of 0.25 ns the highest bitline fell
   to 0.22 to 0.24 V. And after the fire both latch outputs dip together before
   stage 2 regenerates, KG to 1.1 to 1.5 V, so a stored 1's lower keeper conducts for
   about 100 ps and adds 40 to 70 mV. The row decoder now releases the precharge from
   the last tap of the read chain, 0.14 ns later than from ACTIVE at ff (PRE falls
   0.11 ns before WL at ff and tt and 0.21 ns at ss, where a release 0.1 ns before the
   word line's ramp costs the read nothing). The write phases, the time-out and the
   decode are unchanged (``rowdec`` at all five corners), and the march read back
   every bit at all five corners (clean-clone CI run). In the macro, with the
   sixteen tails on KEEP_N, KEEP_N still falls only 92 ps before the release at ff
   (the armed read of the ``idle`` bench), less than the 0.25 ns of the
   ``keepers_one`` bench's stand-ins, so a stored 1's bitline in the macro carries more
   of the tails' kick than that bench shows; a KEEP_N buffered in each cell fell
   0.21 ns ahead (hand run of the rowdec deck with keep_en high and a light KEEP_N). With an hvt lower keeper the highest bitline was still 0.27
   to 0.28 V, and with 0.84 um latch pfets 0.24 to 0.26 V, and a NAND of OUTA and the arming on
   the upper keeper's gate, which blocked it, pushed the latch's offset to -70 to
   -130 mV through its Miller charge on OUTA.

Keepers' gain on the compact drawing
   ``comp`` at ff (signoff sim, keeper, replica bitline and reference extracted), each
   with the fire 181 to 183 ps after WL's 50% point unless noted:

   * The first tiered cell with a 3/0.35 pair and the 1 pF reference: 20.9% (0.435
     against 0.549 ns), FIRE_B to KG 139 ps, but ``sense_threshold`` missed at sf and
     fs (-12.8 and -10.5 mV) with a sigma of 18 mV there.
   * Larger or longer stage-2 inputs (0.84 or 1.26 um, 0.3 um long), a 4, 6 or 8 um
     tail and a 2 or 3 um pair: 13.8 to 19.5%; the sigma fell to 7 to 12 mV with 0.3
     um inputs but FIRE_B to KG rose to 157 to 195 ps. A 2 um lower keeper with a 3 um upper one gave
     20.5% with ``sense_threshold`` at -2.3 mV at sf. A 2 um pair with 0.84/0.15 inputs
     gave 18.0% with every margin met on the 1 pF reference, whose kick the
     ``vrefk`` bench then showed to depend on the reads before.
   * KEEP_N buffered in each cell, which sharpened the tails' edge: 21.6% at a stiff
     4/34 reference (FIRE_B to KG 142 ps, the stored 0 77 mV over VREFK at the fire),
     but stored 1s turned their keepers on; 18.1% at 6/38 with ``sense_threshold``
     at -30 mV at ff.
   * The fire 51 ps later (eight idle access devices on the replica bitline): the
     stored 0 at 0.374 V at the fire and 13.7%.
   * Kept: the 2 um pair with 0.84/0.18 inputs on the stiff 6/40 reference, 17.1%
     (0.448 against 0.540 ns). At the fire a stored 0's bitline is 0.331 V, a stored
     1's 0.188 V and VREFK 0.305 V, and KG falls through half 169 ps after FIRE_B.

   A stored 0 crosses the threshold only near the fire, so the latch decides with a
   few millivolts at first; for 20% the keeper's gate must fall by 0.34 ns after WL,
   and with the threshold where the ``sense_threshold`` row needs it at ff that takes
   a latch of about 130 ps with an 18 mV sigma, or a stored 1's bitline held lower
   through the fire. The levers left are the precharge's release against KEEP_N in
   the macro and the benches together, and the outputs' common dip after the fire.

Keepers late in the macro's own read
   ``comp`` judges the keepers in a read bench whose stand-ins raise the replica row
   (WLR, WRR) from the same source as WL0, with the read edge placed so that KEEP_N
   leads the precharge's release by about 0.2 ns. In the macro the row decoder gates
   the replica row with KEEP, the inverse of KEEP_N, and releases the precharge a
   fixed chain after ACC_RD. Hand copies of the ``idle`` bench's armed read from the
   clean-clone CI run of 27f18a3 (ff, 1.98 V, 85 C, code 3 held from that run's
   search state, a stored 0 in row 0 over rows of 1s as in the read bench, one
   ngspice thread each), with the keepers armed and with KEEP_EN tied low:

   * Schematic keeper, replica bitline and reference, logic as the kit's netlists:
     KEEP_N falls 90 ps before the release and the fire comes 169 ps after WL0, but
     a stored 0's bitline is then 0.225 V, under VREFK's 0.303 V, so its latch
     decides against the keeper, whose gate dips to 1.48 V and rises again. The
     armed read takes 480.5 ps against 514.1 ps held off, 6.5 %.
   * The same with the control logic wired (its kit cells extracted, 1.5 fF of
     routing per sink): KEEP_N 70 ps before the release, the fire 195 ps after WL0,
     the bitline 0.255 V at the fire, no keeper on; 514.6 against 555.9 ps, 7.4 %.
   * The drawn keeper, replica bitline and reference extracted, logic as the kit's
     netlists: KEEP_N, loaded by the sixteen drawn keepers, falls through half 55 ps
     after the release and is still at 0.55 V 0.16 ns after WL0, so KEEP rises late,
     WLR rises 213 ps after WL0 and the fire comes 508 ps after it. The keeper's gate
     falls 672 ps after WL0, after RD0 (518 ps). 517.9 against 550.1 ps, 5.9 %.
   * The drawn cells with the control logic wired: KEEP_N 76 ps after the release,
     WLR 211 ps and the fire 506 ps after WL0, the gate 670 ps; 545.8 against
     576.4 ps, 5.3 %.

   In none of these does a keeper that its latch turned on shorten the read. Not
   fixed: ``comp_gain`` stays in ``signoff/pending``. The levers left are a KEEP_N
   driver sized for the sixteen drawn keepers, a later release of the precharge in
   the macro, and a replica row that does not wait for KEEP.

Replica bitline drawn in one row
   The strobe drawn by the row drawer, with 24 idle access devices on its bitline
   and twelve gates on each replica row line standing for a row's other cells, put
   78 fF of wire on RBL (57 fF of it to VSS, from the idle devices' grounded gates
   beside the bitline's contacts) and 75 fF on WLR, so extracted the replica row
   rose 0.15 ns after the selected word line and the latches fired with BL near
   0.62 V, after RD had begun to fall (``comp`` at ff, signoff run, -1.3%). FIRE_B,
   about 0.4 pF with sixteen drawn latches, also fell over 0.3 ns through a 6 um
   pull-down. Hand runs of the comp bench's hot deck at ff with the keeper and the
   strobe extracted: without the row lines' gates and their bench wire estimate,
   with 4 idle devices and the strobe buffer at 3/6 um and 24/8 um, the keepers-on
   read took 0.528 ns against 0.545 ns held off (3.1%); with 8 idle devices 0.534 ns;
   keeping the row lines' gates with 12 idle devices and the larger buffer 0.553 ns.
   The first of these is the strobe now used. The drawn replica row carries its own
   wire, so the benches that place the drawn strobe add no estimate for it; the
   macro's netlist, whose strobe is the schematic, keeps a row's 14.4 fF.

Standby leakage of the latch
   With the keepers disarmed the latch's tail (3 um) and its clock inverter's pfet
   (2 um) are off with the whole supply across them, each above a path to VSS, and a
   standard pfet leaks about 50 nA/um at ff and 85 C, so the idle current at ff rose
   from 2.6 to 4.80 uA (signoff sim of the idle bench at ff, quiet case) against
   5 uA. Both are now hvt (tail 4 um, inverter pfet 3 um), which slowed the drawn
   latch's decision from about 275 to 305 ps (isolated deck, extracted).

   With the reference's 10 pF the idle bench gave 4.55 uA at ff in the quiet case,
   against 3.00 uA before (signoff sim at ff). One keeper of the new sizes draws 1.77
   nA in standby against 1.75 nA before (hand deck at ff), so the rise is the
   reference: once EN falls at 190 ns its decap charges towards VDD through the
   divider's upper strips (about 0.86 Mohm, a time constant near 9 us), about 1.6 uA
   over the bench's window at 1.2 to 2.2 us, which dies away within some 40 us. The
   bench's figure keeps that charge and meets 5 uA; a longer window was not run.

Threshold of a latch measured in a read bench
   A sixteenth keeper fired every 0.5 ns on a ramp did not flip at all once drawn:
   with its tail open, its resets could not pull DA and DB down within 0.22 ns, and
   the drawn latch decides in about 0.3 ns. Fired every 1 ns on a ramp of 45 mV a
   fire, most samples flipped at the same fire (``keepers_one``, 30 samples at ff,
   extracted), so the spread was the step's. The bench now searches by successive
   approximation, six fires of 1.5 ns with steps from 80 down to 2.5 mV, and refers
   the offset to the reference at the column's own fire.

Whole-macro runs and memory
   One ngspice run of the whole macro holds about 3.0 GB once the sense is in
   (idle deck at ff), and a local sign-off with eight runs at once lost the power
   run to the kernel's out-of-memory killer. CI now runs no more jobs at once than
   the available memory holds at 3.5 GB each.

Butterfly sweep in the wrong unit
   The first butterfly script took the DC sweep fraction (0 to 1) as volts, which
   distorted every early margin. The deck now sweeps in volts up to the supply.
   It was found by reading the raw curve files.

Measure sentinels
   A sentinel of -1 for a failed measure hid valid negative values, because Q of
   a fresh 0 sits near -0.2 V just after WZ falls through the wide MN1. The benches
   use -999 and turn a failed measure into a failing figure.

Row decoder and control
-----------------------

Strobes from two toggling flops
   Access strobes made as the XOR of a flop toggled at the rising edge and one
   following it at the falling edge gave CLK to WL of 1.5 ns at ss. The strobes are
   clock gates instead: a latch transparent while CLK is low holds the coming
   cycle's kind, and the strobe is CLK and that latch.

Previous row firing
   Early enables let the row selected in the previous cycle pulse (WR to 0.2 V and
   WL to 0.94 V at ss) before the address flops switched. The read strobe reaches
   the enables through a longer chain than the write strobe, which arrives later.

PHB overtaking WZ in the march
   The first full march read whole words as 0xFFFF at tt (16 bit errors) and ss
   (8). The saved waveforms showed a write of 0 in which PHB rose while the row's
   WZ was still at 1.5 V, so phase B pulled Q back up to 1.25 V through MN1, and the
   next read settled the cell at 1. The WZ replica that times PHB carried sixteen
   0.42 um gates, while a row's WZ carries sixteen 3 um MN1 gates whose Miller
   charge slows its fall. The replica now carries MN1's width read from the
   bitcell and the row's wire, and the WZ drivers are 3/6 um. PHB now follows the
   WZ fall by 0.4 to 0.5 ns at every corner (rowdec bench).

Standby current in the row decoder
   The first idle run at ff and 85 C drew 10.2 uA, against 5 uA. Splitting the
   supplies showed 9.7 uA in the row decoder and under 0.5 uA everywhere else. A
   short pfet_01v8 leaks about 52 nA/um at ff and 85 C, against 0.07 nA/um for
   pfet_01v8_hvt, and the 48 line drivers rest with their pull-ups off. Their
   pull-ups are now hvt, which brought the decoder's standby current to 2.0 uA and
   CLK to WL at ss from 1.00 to 1.06 ns.

Decoder delay over its budget
   CLK to WL was 1.206 ns at ss against the plan's 1.0 ns, the write cycle being
   the slower (rowdec bench at ss, 1.62 V, 0 C, schematic, with the node
   crossings printed). In the write cycle ACC_WR rose 0.405 ns after CLK, as it
   carries the sixteen data-register clocks and the write drivers, ACTIVE 0.23 ns
   later, WL_EN at 0.86 ns, WL_B at 0.95 ns and WL at 1.13 ns; in the read cycle
   the address flops switched 0.46 to 0.49 ns after CLK, the predecode lines at
   0.73 ns and WL_EN, held back to follow them, at 0.81 ns. Three levers were
   tried on copies of the row decoder (hand runs of the ss deck):

   * WL's driver from 1.2/2.4 to 2.0/4.8 um and its NAND3 from 1.0/0.65 to
     1.5/1.0 um: 1.133 ns, 73 ps less, with unselected rows under 1.3 mV at every
     corner and phase A and B unchanged (``signoff sim`` at all five corners:
     0.773, 1.133, 0.658, 0.961 and 0.928 ns at tt, ss, ff, sf and fs). The
     wider hvt pull-ups add about 3 nA of standby at ff, but the larger gates
     on WL_EN and the predecode lines raised the power bench at tt from 321.1 to
     324.8 uW (clean-clone CI runs before and after). At 50 MHz the read ends
     with WL up at 1.2 ns and RD down 2.4 ns later, over 6 ns before the clock
     falls, so the 73 ps buy nothing that the macro uses, and the drivers went
     back to 1.2/2.4 um.
   * With the wider WL driver, the read strobe's second inverter from 0.42/0.84
     to 0.65/1.3 um: WL_EN moved 8 ps and the write cycle not at all, 1.133 ns.
   * With both, the predecode NOR from 1.2/6.0 to 1.6/8.0 um and the address
     inverters from 1.0/2.0 to 1.5/3.0 um: the predecode lines moved by under
     1 ps, as the address flops' clock to output sets them, 1.133 ns.

   The rest is the write strobe's 0.4 ns through the data clocks and the address
   flops' 0.47 ns, each followed by four gates. Reaching 1.0 ns would take the
   data registers' clock off ACC_WR and the predecode before the address
   registers, a change of the control logic and the decoder's plan.

Large steps across the WZ edge
   With the WZ race mended, the CI march still read eleven words as 0xFFFF at tt
   (88 bit errors). The saved waveforms of a write of 0 over 1 showed ngspice
   stepping 0.33 ns across the fall of WZ, and in that one step Q of the cell
   jumped from 0 to 0.96 V and QB to 2.09 V, above the supply, with the bitline
   still at VSS. Nothing in the circuit drives Q there, so this is integration
   error of the trapezoidal rule on the wide MN1's coupling. The march now
   integrates by Gear with the step held to 0.1 ns, and it read back every bit at
   every corner (signoff sim runs, schematic), at about twice the run time.

Access held open by a stopped clock
   The access strobes were plain clock gates, so a clock stopped high left WL and
   WR up and the precharge off. On a read of a 0 with the keepers enabled, KEEP_N
   stayed low and the keepers held the bitline at VDD for the whole stop. The
   access now ends on a window in ``odiram_ctrl``, CLK gated by the access timer
   (``timer``), a res_high_po and MIM ramp that rises once CLK has been high for
   13.9 to 29.6 ns. The window's fall is the only end of an access. It drops the
   strobes, which release KEEP_N and close the output register at once, and the
   row decoder's tail then starts the precharge and drops WL about 2 ns later.
   The time-out is longer than the 10 ns high half at every corner, so the clock's
   fall still ends every normal access. The timer draws 6.3 uW at tt and 50 MHz
   (hand run, schematic). The power bench now gives 343 uW at tt against the 350
   uW limit (``signoff sim``, schematic), up from 290 uW before the rebalanced cell
   and the timer, and idle current at ff is unchanged at 2.55 uA. The march read
   back every bit at tt, ff and fs with the new end (``signoff sim``); ss and sf
   were not run. The figures below
   come from the rowdec and hold benches (``signoff sim``, one run a corner,
   schematic).

   ========  ========  ===================
   corner    time-out  KEEP_N up to PRE up
   ========  ========  ===================
   tt        19.3 ns   0.69 ns
   ss        26.5 ns   0.92 ns
   ff        15.2 ns   0.52 ns
   ff, 0 C   13.9 ns   not run
   sf        14.7 ns   0.85 ns
   fs        29.6 ns   0.90 ns
   ========  ========  ===================

Write phase B short at fs after the cell change
   With the rebalanced cell, MN1 is 0.35 um long, so the WZ replica that times PHB
   carries more than twice the gate charge, and PHB rises later. Phase B fell to
   2.44 ns at fs (rowdec bench, schematic, 2.46 ns with the old 50 ps step), under
   its 2.5 ns. The delay line's resistor went from 95 to 90 um, which shortens
   phase A by about 5% at every corner. Phase B is now 2.68 ns at fs, and phase A
   2.77 ns at ff and 0 C, the shortest.

Timer edges misplaced after a stopped clock
   The hold bench lets the step grow to 1 us over its 100 us hold. After the quiet
   stretch of the stop, ngspice crossed the timer's end of the access in
   nanosecond steps, so PRE seemed to rise 0.1 ns before KEEP_N. Extra clock
   points at a constant level, every 0.2 ns around the end, hold the step down
   there, and PRE then follows KEEP_N by 0.5 to 0.9 ns. The rowdec bench, whose
   print step had capped every step at 50 ps, now caps the step at 0.2 ns. That
   moved no figure by more than 1% at ff and cut the run from 168 s to 66 s.

Port order from read_slang
   read_slang does not keep the declaration order of the ports, so the netlist
   writer takes the order from the RTL header and checks that the names match.

Model copies in every kit device
   Without the kit's start-up lines (``set ngbehavior=hsa`` and ``set ng_nomodcheck``)
   ngspice copied the binned models inside each kit device before the first time
   step. In rusage of a 200 ns march at tt (hand run of the signoff deck,
   schematic) that took 375 s of subcircuit expansion and 96 s of parsing, against
   15 s and 5 s with the lines. The
   lines now sit in the configuration's ``[spice] init``. The read bench at tt gave
   identical figures with and without them.

Gear without a step limit
   A march at tt by Gear with no step limit read back every bit (hand run of the
   signoff deck, schematic), in 12510 time points, where the 0.1 ns limit alone
   forces at least 14200. With the start-up lines the march took 35 minutes at tt and 30 at ss
   on one thread, both with 0 bit errors (``signoff sim``), still over its budget.

Looser tolerances on the march
   The march holds 23409 equations, because every kit MOSFET brings five inner
   nodes (a body network and source and drain resistance) and the macro has about
   4300 of them. We tried to cut its 60600 Newton iterations at tt with looser
   integration, comparing every edge of DOUT in full marches at tt against a run
   at the default tolerances (hand runs of the signoff deck, schematic, before
   the keeper's sense node). ``reltol`` 5e-3 with a 2 ns print step took 28000
   iterations, but the output register of every even bit changed 6 ns before the
   clock fell in two read cycles. ``trtol`` 100 with the default ``reltol`` took
   22700 iterations (16 minutes), but DOUT pulsed and flipped early during write
   cycles. ``reltol`` 1e-2 took 22900 iterations and happened to match. All three
   read back every bit, yet a tolerance that lets a latch settle on a wrong
   solution cannot judge a march, so the march keeps the default tolerances.

The kit's start-up lines and the transient
   With ``set ngbehavior=hsa`` each Newton iteration of the macro took about 1.7
   times as long under the default sparse solver (a 100 ns march window at tt,
   hand runs of the signoff deck with rusage: 24.7 s of factoring and 11.5 s of
   solving against 13.4 s and 5.1 s without the lines, for the same 2015
   iterations and the same count of non-zeroes), while the setup fell from 430 s
   to 20 s. The matrix's elements are laid out in a worse order for the cache when
   the kit's devices share their models. Under KLU, which copies the matrix into
   arrays of its own, the lines cost nothing per iteration (35.9 s of load and
   4.3 s of factoring with them, 38.9 s and 4.5 s without), so they stay.

Write bench at a 5 ps step
   ``.tran 5p 40n`` forced 8000 steps on the write bench, which made its 90
   mismatch runs the second longest item of the sign-off (23 minutes). By Gear
   with a 50 ps ceiling, ten samples at fs gave Q within 1 mV and the bitline
   edges within 2 ps of the old runs, in a quarter of the time.

Power
-----

Average power over its limit
   The power bench gave 354.9 uW at tt against 350 uW (``signoff sim`` of the
   power bench at tt, schematic with the drawn core cells extracted). We split it
   by giving each block its own supply in a hand-run copy of the same deck and
   averaging each current over the same 12 cycles (120 to 360 ns). The shares
   add up to 354.9 uW. The kit buffers of the bench's inputs drew another
   11.5 uW, which the figure does not count.

   ======================================  =========  ============================
   block                                   uW         budget (uW)
   ======================================  =========  ============================
   control logic (odiram_ctrl)             47.4       135 for the logic
   calibration logic (odiram_cal)          18.1
   row decoder with its delay line         114.0      40 with the row lines
   array                                   26.4       50 for the bitlines
   write drivers                           97.0
   read inverters                          6.5        20 for the columns
   keepers                                 33.4
   access timer                            6.3
   comparator                              4.3        20 with the ladder
   ladder                                  1.6
   replica                                 0.01
   ======================================  =========  ============================

   Inside the row decoder the WZ replica with PHB drew 19.9 uW, the precharge
   driver 15.4, the WZ and WR enables 12.9, the WL, WZ and WR line drivers 12.3,
   10.2 and 7.2, the strobe buffers 8.9, the WL enable 8.9, the tail delays 7.3,
   the phase A delay line 5.4, the predecode 4.8 and the address complements
   0.9. The replica carries a whole row's sixteen MN1 gates on every write, and
   the precharge driver switched the sixteen keepers' precharge inputs and their
   wiring on every cycle. The bitlines cost more than planned because each write
   swings about 33 fF of bitline to VDD in one of its phases and, where a cell
   flips, the Q node of the rebalanced cell with its 12 um MP2 gate. The keepers
   were the largest share that bought nothing at tt, because they are disabled
   there and still recharged SENSE after every access that raised the bitline
   (every write and every read of a 0) while PREB switched with PRE.

Keeper sense node precharged on every cycle
   The attempts, each a hand run of the split power deck at tt:

   * A keeper precharge that starts only once the bitline is down (a NOR of
     ACTIVE and TAIL_3 in the row decoder) cut the keepers from 33.4 to 29.1 uW,
     so the crowbar between the sense nfet and the precharge pfet is a small part.
     The total was 347.2 uW.
   * The keepers' precharge input held low cut the keepers to 0.004 uW and the
     precharge driver from 15.4 to 4.3 uW, 307.8 uW in all.

   The sense node is now precharged from SENSE_PRE, which the control logic
   drives as PRE while the keepers are armed or no access is coming. keep_en is
   taken at the falling clock edge to arm them, and KEEP_N falls only when both
   keep_en and the arm are high, so a keeper can act only after a whole
   precharge of its sense node. With the keepers disarmed SENSE is left low and
   the keeper's lower pfet joins its middle node to the bitline, which is safe
   because the upper pfet is off. Precharging in idle cycles keeps SENSE high
   while the macro rests, so the upper pfet's leakage at ff and 85 C cannot reach
   the bitline through the lower one. ``signoff sim`` of the power bench at tt
   then gave 310.2 uW, with the logic's share at 67.1 uW (the arm flop and the
   sense precharge driver add 1.6 uW to it).

   With SENSE left low the read at ss took 2.378 ns against 2.443 ns with it
   precharged (hand runs of the read bench at ss), because a precharged SENSE
   falling with the bitline couples back into it. The read bench keeps the
   sense node precharged, the slower case, and so does the read that ``comp``
   takes with the keepers held off.

   ``comp`` at ff now gives a delay gain of 0.65%. A hand run of its keepers-on
   read with the keepers' precharge put back on PRE gave 0.91% (0.53542 ns
   against 0.53685 ns with SENSE_PRE, and 0.54034 ns with the keepers held off).
   SENSE_PRE falls 130 ps after PRE and SENSE starts the read at the same level
   in both runs, so the 1.4 ps are not explained yet. ``keepers_on`` at ff, sf
   and fs, ``keepers_one`` (30 samples at ff, sf and fs), ``hold`` and
   ``clock_stopped_high`` at every corner, the ``rowdec`` rows at every corner,
   ``idle`` at ff (2.610 uA, and 2.610 uA in a hand run with the keepers'
   precharge on PRE), ``read`` at ss, ``hold_reads`` at tt and ``write`` at fs
   (5 samples) all passed after the change (``signoff sim``, schematic with the
   drawn core cells extracted where the bench places them).

   The split deck of the new macro gave 312.4 uW in all: the control logic
   49.3 uW, the calibration logic 17.9, the row decoder 103.5 (its precharge
   driver 4.8), the array 31.6, the write drivers 91.6, the read inverters 6.5,
   the keepers 0.01, the timer 6.3, the comparator 4.3 and the ladder 1.6. The
   array's share moved between 17.6 and 31.6 uW across the hand runs of the
   split deck, more than any other block, so a split figure is good to a few
   microwatts. Levers left for later are a WZ replica scaled to a quarter of a
   row (about 10 uW by its share), and the calibration logic's 18 uW, whose
   clock keeps running after the search has ended.

WZ replica at a quarter of a row
   The WZ replica that times PHB carried a whole row's sixteen MN1 gates and
   14.4 fF of wire behind a 3.0/6.0 um driver, and switched them on every write.
   A quarter of it, four MN1 gates and 3.6 fF behind a 0.75/1.5 um driver and a
   1.0/0.65 um NAND3, falls as a row's WZ does: in copies of the rowdec bench at
   the five corners (hand runs, schematic) phase A moved by at most 0.09 ns,
   phase B by at most 0.04 ns (2.666 against 2.641 ns at fs, 2.823 against
   2.859 ns at ss), and WZ at PHB's rise stayed under 3 mV. A copy of the power
   bench at tt with the two decoders gave 310.96 uW against 321.07 uW. The
   replica is now a quarter of a row.

Average power with the logic's junctions and wiring
   The power bench places ``odiram_ctrl`` and ``odiram_cal`` as the kit's cell
   netlists, which carry no junction areas and no wire, so most of the charge
   that the logic switches on every cycle was missing from its 310.8 uW. The
   ``power_wired`` bench places wired views of both blocks instead: every kit
   cell that a block uses is extracted from the kit's layout by ``signoff
   extract``, and every net carries 1.5 fF of routing per sink, the stock flow's
   routed extraction of both blocks (949 fF on 626 sinks). It averages 16 cycles
   of alternating writes and reads once the tap search has ended. On the circuit
   as it stood it gave 382.6 uW at tt, 134.8 uW of it in the logic (``signoff
   sim``, drawn core extracted).

   A copy of that deck with a 0 V source in the supply of each logic cell (hand
   run, tt, 1.2 fF per sink) split the logic's 133.7 uW as follows: the sixteen
   output flops and the keepers' arm flop 35.8, the sixteen data flops 27.1, the
   two strobe drivers 16.4, the four address flops 11.5 and the two strobe
   latches 5.7 in ``odiram_ctrl``, and 33.7 in the sixteen flops of
   ``odiram_cal``, whose clock kept running after the search. One output flop
   takes about 43 fJ per clock cycle with its data still and 86 fJ with its data
   changing on every cycle (a single extracted ``dfrtn_1`` in a hand deck), so
   the data path's registers leave little to save at the same activity.

   The calibration's eleven search flops now run on a clock that a latch and an
   ``and2_4`` stop once ``cal_done`` is high. The minimum AND of the first gated
   clock raced (a short EN pulse, above); the upsized driver did not, and ``cal``
   keeps the same codes in the same cycles at every corner (``signoff sim``).
   ``power_wired`` then gave 358.8 uW, the logic 112.4 uW, still over 350 uW
   (``signoff sim`` and the clean-clone CI run). The power bench, which averages
   while the search still runs, rose from 310.8 to 316.7 uW in CI, which fits the
   gate's latch and AND switching on every cycle of the search; no split of that
   bench was run to confirm it. ``comp`` at ff went from 17.1 to 16.5 %, the read
   with the keepers on from 0.448 to 0.451 ns: the gate takes eleven flop clock
   pins off CLK, so the bench's CLK edge is faster, and a hand copy of the read
   deck with 11 fF added on CLK gave 0.4475 ns, 17.2 %.

   The rest lies in the core. A split copy of the same deck gave the row decoder
   95.5 uW, the write drivers 92.5, the array 29.0, the columns 13.3, the timer
   6.3 and the sense reference 3.1. Inside the decoder the WZ and WR enables
   took 12.7 uW, the WL drivers 12.5, the WZ drivers 10.4, the WZ replica with
   PHB 10.2, the strobe buffers 9.7, the WL enable 8.9, the WR drivers 8.6, the
   tail delays 7.3, the phase A delay 5.3, the precharge driver 4.7 and the
   predecode 3.9. The timer's capacitor halved with twice the resistance gave
   358.2 uW (hand run), so its charge is not where its 6.3 uW goes, and it was
   not kept. Levers not yet tried are enables gated into the low predecode, so
   that each access swings four row gates instead of sixteen, and tail delays
   with less crowbar current. The write drivers' XNOR gates are also kit cells;
   their junctions would add about 3 uW (a single extracted ``xnor2_1`` against
   the kit's netlist in a hand deck), which no bench counts yet.

   The wired view is placed by ``power_wired`` alone. The keepers' benches and
   the macro's other benches still place the kit's netlists, so the keepers'
   timing in the macro with the logic's junctions and wiring is not measured
   here.

Write drivers and decoder trimmed for the wired power
   At 358.8 uW the wired macro was still over 350 uW, and the write drivers took
   92.5 uW of it. Every write swung each column's bitline to VDD once, in phase A
   for a 1 and in phase B for a 0. A written 0 is already in the cell after phase
   A, so phase B only has to leave it there. Three drivers were tried, each with
   ``signoff sim`` of the power benches at tt.

   * The bitline of a written 0 held at VSS through phase B. The cell then sources
     its read current into the driver for the whole phase (the bitline sat at
     0.17 V at fs in a hand copy of the write bench), and ``power_wired`` rose to
     421.9 uW (the power bench 385.6 against 316.7 uW). Not kept.
   * The bitline of a written 0 left floating in phase B, so that the cell raises
     it only as far as in a read. The pull-up and the pull-down need gates of
     their own, a NAND2 and an AOI22 on D, PHB and their complements, now
     transistors with junction areas where the ``xnor2_1`` was the kit's netlist
     without them. With 0.65 and 1.0 um gates ``power_wired`` gave 355.2 uW.
   * The same driver with minimum gates, each of which drives one gate of the
     output stage, and three trims in the row decoder. Kept.

   The parts were split in hand copies of the power bench's deck at tt (kit
   netlists for the logic), against 312.8 uW for the floating driver alone: the
   predecode's series pfets at 3 instead of 6 um gave 311.7 uW, the tail delay as
   two stages of 1.4 um instead of four of 0.9 um 312.0 uW, both with the WZ row
   gates' nfets at 1.0 instead of 2.0 um 309.4 uW, and the minimum gates in the
   driver on top 300.9 uW. The predecode's pfets at 2 um gave another 1.7 uW but
   moved CLK to WL at ss from 1.206 to 1.368 ns, and the row gates' address pfets
   at 0.42 um gave 0.3 uW; neither was kept. ``power_wired`` then gave 344.1 uW,
   the logic 112.1 uW of it (``signoff sim``, drawn core extracted).

   In phase B a written 0's cell has WL and WR high, WZ low and a floating
   bitline that starts at VSS, which is a read of a stored 0, so the read margin
   covers it. PHB still rises only once WZ is down, so the rising bitline cannot
   reach Q through MN1, and a written 0 now rests on phase A alone. After the
   change (``signoff sim``, schematic) the row decoder bench gave phase A 2.914 ns
   at ff, phase B 2.680 ns at fs, WZ under 10 mV at PHB's rise, CLK to WL 1.237 ns
   at ss and unselected row lines under 2.2 mV at every corner, the write bench
   wrote both values at fs, ss and sf with 30 samples each, and the march passed
   at every corner.

   The clean-clone CI run of 9b4cad5 gave the same 344.1 uW, the power bench
   300.9 uW, and every row that held before still held. ``hold_sink_margin``, three
   sigma under the mean of 30 samples, moved from 2.33 and 0.22 pA to 0.44 and
   0.04 pA at ff and fs. Its static cells are not joined to the write driver, but
   the driver's new devices come before them in the deck, so the draw of mismatch
   moved; with seeds 2 and 3 the netlists before and after the change gave 0.13 to
   0.18 pA at fs alike (``signoff sim``).

Sensor
------

Replica voltage falls with temperature
   The plan expected VLEAK to rise when the die heats. In this kit MP1's off
   current is mostly gate current and GIDL, nearly flat with temperature and lower
   at ff than at tt, while the lvt sink grows about 20 times from 27 C to 85 C.
   Every k from 1 to 16 gave a falling VLEAK. The comparator's sense and the ladder
   were reversed instead: WARN is high when VLEAK is below the tap, code 0 is the
   highest tap, and the search walks down in voltage. With k = 1 VLEAK falls by
   373 mV at ff from 27 C to 85 C, 3.8 fine steps.

gmin swamped VLEAK
   With ngspice's default gmin of 1 pS, the gmin current (about 1.4 pA) swamped
   the femtoamp currents on VLEAK and set it near 1.4 V. Every deck that contains
   the replica sets ``.option gmin=1e-15``.

Comparator too slow for the two-cycle wait
   A 2/2 gain stage with its Miller capacitance let the first stage slew only
   about 5 mV/ns, so the search kept one code too far. The gain stage is 0.5/0.5.

Hysteresis too large
   The first hysteresis current, half the tail current, gave 130 mV. A 0.42/5
   device gives 40 to 53 mV, about half a fine step.

Offset bench on a two-state comparator
   A DC sweep landed on either branch of the hysteresis. The offset is taken from
   a slow transient ramp up and down instead.

Cycles lost at reset release
   An EN synchroniser reset low cost four cycles after RST_N. It resets high, so a
   start with EN already high loses nothing, and a low EN still pauses the search
   before the first decision.

Slow VLEAK settling with the rebalanced cell
   The rebalanced cell lowered the femtoamp currents on VLEAK, and its settle time
   from a 10 us supply ramp at 27 C, to within VDD/100 of the final value, grew from
   1.1 s at fs to the figures below (vleak bench, ``signoff sim`` at each corner
   with the temperature set to 27 C, replica extracted). From VLEAK at VDD it takes
   about 1.4 times as long. EN must be high for the worst of these, 3.8 s, before
   RST_N rises.

   A preset that pulls VLEAK to about 0.21 of VDD at start-up would land within
   10 mV of the settled level at four corners. Its switch is harmless when off. An
   nfet_01v8 0.42/0.15 with its gate at VSS and 0.1 V across leaks 1 fA at tt and
   27 C, while the replica restores VLEAK with 0.38 pA from 50 mV below its level
   (hand run of the extracted replica), so VLEAK moves by about 0.1 mV. The preset
   was not built, because nothing in the macro marks power-up. Fired by EN, it
   would pull a hot VLEAK up to the 27 C level on every later EN rise and hold the
   warning low until VLEAK settled again. It needs a power-on pulse of its own.

   ======  ========  ==========
   corner  VLEAK     settle
   ======  ========  ==========
   tt      0.390 V   1.02 s
   ss      0.342 V   2.88 s
   ff      0.418 V   0.39 s
   sf      0.083 V   0.34 s
   fs      0.343 V   3.84 s
   ======  ========  ==========

Search keeps a tap one step low
   Over 30 mismatch samples at ff (cal_mismatch bench, core extracted) the search
   kept code 4 every time, with VLEAK 83 to 161 mV above that tap, although VLEAK
   lay above tap 3 in many samples by up to 62 mV. A warning takes longer than the
   search's 40 ns wait to clear. From the highest tap with 100 mV of overdrive it
   cleared only after 54 ns at tt (hand run of the trip_margin deck). The hot
   warning still has 225 to 262 mV of margin, so compensation works, but the
   threshold error is about one fine step larger than the offset alone. The cal
   bench at tt (``signoff sim``, core extracted) shows the same, with code 4 kept
   in 20 cycles and VLEAK 31 mV above tap 3. A slow ramp of the tap finds the
   warning clearing when the tap falls within 1 to 10 mV of VLEAK (trip_margin
   bench), so the lost step comes from the wait and not the offset. With the 31 mV
   of the tt case, the warning clears 88 ns after the change from tap 2 to tap 3
   (hand run of the cal_mismatch deck at tt, nominal). Waiting that long would take
   seven cycles a code and 42 in all, past the 32 allowed, so a faster comparator
   is the lever.

Warning at enable from the first stage's start-up
   The trip_margin row failed at every corner once the comparator had been
   redrawn with light N1 and N2. In the kicked run at tt (``signoff sim``, core
   extracted) WARN rose 180 ns after EN and fell again 91 ns later, before either
   tap change. The saved waveforms showed the cause. While EN is low, MN7 holds
   N1 at VSS and NM rests near VSS. Once the bias is up (PB within 50 mV of its
   level 174 ns after EN), the tail current lifts N1 within a few nanoseconds,
   because N1 carries only MN8's gate and 3.2 fF of wire, while NM must charge
   the two long mirror gates before MN6 can sink anything. N1 reached 1.05 V with
   NM still at 0.40 V, so WARN went high whatever the inputs were. The same deck
   with the kept tap 15, 30 and 60 mV under VLEAK gave the same pulse (shorter at
   60 mV), so neither the margin nor the ramp could explain it. The old drawing
   had 14.4 fF on N1, which slowed N1 enough for NM to win.

   MN7 now takes its gate from HOLD instead of ENB. HOLD is the inverse of SLOW,
   which EN low resets to VSS and which a small pfet mirror of the bias (0.42/5,
   gate on PB) then charges into a 2/2 pfet gate. SLOW can only rise once the
   tail current flows, and it rests at VDD, so the branch draws no current after
   start-up. N1 is released 384 ns after EN at tt and 471 ns at ss, 150 and 160 ns
   after NM has reached 90% of its level (kicked trip_margin deck with its
   waveforms saved, extracted core). WARN is therefore valid about 0.5 us after
   EN rises, well inside the settle time that EN needs before RST_N. With the
   hold in place the row gives ``warning_after = 0`` at tt, ss, ff, sf and fs.

Search wait of three cycles
   With the drawn comparator the search kept code 4 at ss where code 3 is right
   (cal bench, ``signoff sim``, core extracted). A copy of the ss deck with its
   waveforms saved showed VREF within 4 mV of tap 3 about 15 ns after the change
   from code 2, so the ladder is not what is slow. N1 sits near 1.0 V while WARN
   is high and falls at about 16 mV/ns on the pair's small differential current,
   and WARN crossed half the supply 41.3 ns after TAP_SEL3 rose, 2.4 ns after the
   edge that sampled it.

   ``odiram_cal`` now gives each code three cycles before it samples WARN, so
   WARN is taken 60 ns after the tap moves, and a code takes five cycles. The
   hold-off after EN and the wait share one 3-bit count (0 and 1 hold off, 2 to
   5 wait, 6 decides), so the search has one flop fewer than with its two 2-bit
   counters, and nothing toggles once ``cal_done`` is high. The search ends
   within 30 cycles when every code warns, against the 32 allowed. The logic
   testbench's comparator model now releases WARN 50 ns after the tap passes
   VLEAK, and the old search fails it by keeping the next code. The power bench
   at tt (``signoff sim``, whole macro on the schematic) gives 354.46 uW with this
   search and the comparator's start-up hold, against 354.92 uW without them, with
   65.27 against 65.45 uW in the logic and 2.29 against 2.36 uA in the comparator.

   The release still depends on the overdrive. A deck of the extracted ladder and
   comparator at ss, 1.62 V, 27 C stepped the tap from code 0 to 2 and then to 3
   with the ladder on its own supply, which set the overdrive at code 3:

   =========  =======
   overdrive  release
   =========  =======
   8.0 mV     90.6 ns
   13.0 mV    73.3 ns
   22.9 mV    56.6 ns
   42.9 mV    42.8 ns
   =========  =======

   A die whose VLEAK lies less than about 20 mV above the right tap at ss still
   gets the next code, one fine step lower. With the 40 ns wait that band was
   about 45 mV wide.

Search judged too soon after a short EN pulse
   The comparator's start-up hold keeps WARN low for about 0.4 to 0.6 us after EN
   rises, but the search paused for only two cycles after EN returned and then
   judged the code it had reached. A one-cycle EN pulse during the search could
   therefore keep a code whose tap lies above VLEAK, and the warning would rise
   once the comparator was up, on a cool die. The logic testbench had modelled a
   90 ns start-up and so did not show it.

   ``odiram_cal`` now returns to code 0 while EN is low and, once EN is back,
   starts its count at 0 instead of at the wait, so code 0 is judged on WARN as
   it stands 818 to 838 ns after EN rises. The count grew to six bits.

   A first version also stopped the search's clock once ``cal_done`` was high,
   through a latch on the low phase and an AND gate. The cal bench at tt
   (``signoff sim``, core extracted) then took 88 cycles. A copy of the deck with
   the count's nodes saved showed the count going from 39 back to 36 instead of
   to 40, twice, while it stepped correctly elsewhere: the synthesised and2_0
   drove the clock pins of eleven flops with a slow edge, so the flops that
   switched first changed the carry into the others before those had sampled it,
   a hold race that ss and sf happened to pass. The search flops are back on
   ``clk`` with ``cal_done`` as an enable, as before, and the cal bench keeps
   code 3 in 20 cycles at tt, ss, ff and fs and code 5 in 30 cycles at sf
   (``signoff sim``, core extracted). The three more flops, clocked on every
   cycle, take the power bench at tt from 309.3 to 315.4 uW, 66.6 to 72.2 uW of
   it in the logic, and the idle bench at ff gives 2.615 uA (``signoff sim``,
   whole macro on the schematic). The comparator
   start-up bench (``make comp-startup``, ladder and comparator extracted, no
   mismatch) holds VLEAK 60, 100 and 200 mV under tap 0, just past the lower
   trip, well past it and far past it, and times WARN from EN:

   ===========================  =========  ==========  ==========
   corner                       60 mV      100 mV      200 mV
   ===========================  =========  ==========  ==========
   tt                           452 ns     412 ns      399 ns
   ss                           544 ns     492 ns      476 ns
   ff                           387 ns     350 ns      338 ns
   sf                           412 ns     381 ns      369 ns
   fs                           626 ns     562 ns      542 ns
   ss at 85 C                   597 ns     554 ns      538 ns
   fs at 1.98 V, res/cap high   550 ns     499 ns      483 ns
   ===========================  =========  ==========  ==========

   The slowest is fs at 1.62 V and 85 C, 192 ns inside the first sample. At
   50 mV, closer to the lower trip, a hand run of the same circuit at that corner
   gave 721 ns, and at 20 to 40 mV WARN did not rise within 6 us, as the
   hysteresis requires. A die whose VLEAK lies just past the lower trip of tap 0
   after a short EN pulse can therefore still keep code 0; that band is the same
   one in which the slow release already decides the code (comparator release,
   above). The logic testbench's comparator model now starts 760 ns after EN and
   gains cases with a second EN pulse during the start-up and with EN pulsed after
   the search on a cool and on a hot die; the first cut's search fails 141 of its
   checks. These EN cases run on the RTL only; the cal bench runs the
   synthesised search on transistors from reset with EN held high.

Warning over the supply on a fast die
   With the code found at 27 C and held, the warning never rose at ff and 85 C at
   1.62 or 1.8 V. The replica holds VLEAK a nearly fixed drop under VDD at a given
   temperature (1.529, 1.540 and 1.547 V at ff and 27 C under 1.62, 1.8 and 1.98 V,
   operating points of the replica's schematic), so VLEAK follows the supply at
   about 0.97 V per V while the fine taps follow it at 0.15 to 0.35 V per V. A fast
   die at 27 C sits at 0.09 V at 1.62 V and 0.25 V at 1.8 V, under every fine tap,
   and the search kept the coarse tap, then 2/80 of VDD (40 and 45 mV). There the
   comparator could not warn. With both inputs a few tens of mV above VSS its lvt
   pair left TAIL only about 60 mV above the mirror (0.63 against 0.57 V at ff,
   1.8 V, 85 C), so N1 could not rise past the gain stage's trip, and WARN rose only
   with VLEAK 146 mV under VSS (hand sweep of the schematic comparator against an
   ideal 45 mV reference). Its 43 mV of hysteresis was as large as the tap itself.

   Three changes to the comparator's low end were tried in hand sweeps of the
   schematic against an ideal reference, with VLEAK ramped down and back at
   16 mV/us:

   * lvt mirror and gain stage with the lvt pair. The trips at a 60 mV tap came
     within 15 mV at ff, but at fs, 1.62 V and 85 C the warning never rose, and at
     fs and 27 C the lower trip moved 122 mV.
   * lvt gain stage alone. At fs and 1.62 V both trips moved up by about 100 mV, so
     the warning rose with VLEAK still above the tap.
   * Standard-Vt pair with the rest as drawn. The upper trip lies within -0.3 to
     +2.9 mV of the reference from 40 mV to 0.6 V at every corner at 1.62 and
     1.98 V, at 27 and 85 C, and at ss and 0 C. Kept.

   The hysteresis source went from 0.42/5 to 0.42/10, half the current, which gives
   20 to 23 mV (0.42/8 gave 25 to 28 mV and 0.42/12 18 to 21 mV). Near the top of
   the ladder at 1.62 V the tail is starved and the hysteresis grows, to 29 mV at
   0.45 V and up to 60 mV at 0.6 V, but the upper trip still holds within 3 mV. The coarse tap then moved to 0.0375 of VDD,
   in the middle of the fast die's window at 1.62 V between VLEAK at 27 C (85 mV,
   replica extracted) and at 85 C (12 mV): it clears 24 mV under VLEAK at 27 C and
   warns 27 mV over it at 85 C. The ladder's serpentine only lands taps on even
   units, so the ladder is now 160 strips of 12.5 um with the same total
   resistance, 106.6 x 25.1 um against 61.8 x 37.6 um.

   The standard pair raises TAIL by about 0.2 V, and N1 sits near TAIL while WARN
   is high (1.39 V at ss, 1.62 V, 27 C), so a release has further to slew. With
   the old bias the cal bench kept code 4 at ss, where VLEAK lies 46 mV over tap 3,
   and the schematic released in 26.7 ns against 15.5 ns. The bias resistor went
   from twenty strips to twelve, which raises the comparator's current at tt from
   1.87 to 2.84 uA (hand deck, schematic, EN high). The release at ss with 46 mV of
   overdrive is then 18.9 ns on the schematic and 41.9 ns extracted (33.4 ns before),
   and the cal bench keeps the right code at every corner (``signoff sim``, sensor
   extracted). The extracted release against overdrive at ss, 1.62 V, 27 C (hand
   deck, tap stepped from code 2 to 3, VLEAK held by an ideal source):

   =========  =======
   overdrive  release
   =========  =======
   8 mV       114.2 ns
   13 mV      86.8 ns
   23 mV      62.1 ns
   30 mV      53.2 ns
   46 mV      41.9 ns
   =========  =======

   So a die within about 25 mV over the right tap at ss can still get the next
   code, against about 20 mV before.

   With these changes the comp bench at ff (``signoff sim``, sensor, keeper and
   strobe extracted) keeps code 5 at 1.62 V (VLEAK 87 mV at 27 C) and at 1.8 V
   (254 mV) and code 3 at 1.98 V (428 mV), and WARN is high at 85 C at all three.
   The ``comp_warning_supply`` row holds it at 1.62 and 1.8 V. The model's sensor
   had scaled VLEAK with VDD, as the plan assumed, which is why its calibration
   sweep showed these dies warning.

Core layout
-----------

Latch-up distance in the comparator
   The first comparator layout had one substrate tap at the start of the nfet
   group and one well tap at the start of the pfet group, and Magic flagged 14
   pdiff and 5 ndiff shapes more than 15 um from a tap (LU.2, LU.3). The drawing
   script now repeats the group's tap after every 8 um of diffusion.

Dummies of the input pair kept by LVS
   The pair's end dummies first had their gates on VDD with both ends on N1. LVS
   counts such a device, with source and drain shorted but its gate on another
   net, as a live one, and found three pfet_01v8_lvt against two. The dummy gates
   now sit on N1 too, so each dummy is shorted on every terminal and dropped.

VLEAK beside VREF in the channel
   With every port track running from the cell's left edge, VLEAK and VREF ran
   side by side for about 60 um in the comparator, 5.9 fF apart. The core bench on
   the extracted cells moved VLEAK by 0.19 to 0.33 of a fine step when the tap
   changed (signoff run of the core configuration, every corner at 27 C), against
   0.03 to 0.17 on the schematic and the limit of 0.2. Tracks now span only their
   own stubs, and VLEAK rides in the top rows between the VSS and VDD tracks, so
   only supply stubs cross it. The extracted kick is now 0.07 to 0.19 of a step,
   0.19 at sf.

Fingers dropped from the replica
   After the cell was rebalanced, the drawing script ignored ``nf`` and drew the
   replica's MP2 as one 12 um finger and MN3 as one 2.52 um finger. Magic DRC and
   netgen still passed, because LVS compares the merged width, so no check caught
   it. The drawn cell was 25 um tall and its MP2 had one wide drain strip where the
   netlist's junction areas assume two fingers on a shared one. The script now
   draws ``nf`` fingers, and with an even count it shares the terminal that the
   netlist gives the smaller junction area. The replica is now 224 x 19 um
   (4294.5 um^2) and the extracted kick on VLEAK is 0.036 to 0.064 of a fine step
   (signoff run of the core configuration, every corner at 27 C).

Slow release of the extracted comparator
   With the extracted core the search kept code 4 at tt where code 3 is right. A
   hand-run deck of the ladder and comparator, with VLEAK held at 0.407 V and the
   tap moved from code 2 to 3 (tt, 27 C), showed WARN falling 69 ns after the tap
   on the extracted cell and 12 ns on the schematic, beyond the search's 40 ns
   wait. N1 and N2, the outputs of the first stage and of the gain stage, are
   high-impedance nodes, and the extraction put 14.4 fF of wire on N1 and 11.6 fF
   on N2. The input pair sat at the far end of the pfet group, so N1 ran 47 um
   and N2 30 um in met2 beside NM, ENB and WARN, and the pair's shorted dummies
   added two lvt gates and 0.7 um^2 of junction on N1. Taking the wire off N1 and
   N2 in the deck brought the extracted cell back to 14 ns, so the wire was
   nearly all of the delay.

   The pair is now placed BAAB with its ends and dummies on NM, the diode side of
   the mirror, so N1 is the single centre strip. The devices on N1 and N2 have
   groups of their own beside the pair, the two nets take the bottom rows of the
   channel with an empty row on each side, and every stub is 0.14 um wide between
   its contacts and its via. N1 now carries 3.2 fF and N2 4.2 fF of wire, and the
   same deck gives a release of 27.9 ns extracted at tt (33.4 ns against 14.5 ns
   on the schematic at ss, 1.62 V, 27 C with res high).

   That is still 2.3 times the schematic. Each fF on N1 or N2 costs about 1.8 ns,
   because N1 is slewed only by the pair's differential current (about 0.1 uA at
   the 48 mV overdrive of this step) and N2 rises on MP8's current. Reaching 1.5
   times would need less than 2.2 fF on both nets together, less than any wire
   that joins four devices on each. With this layout the cal bench (``signoff
   sim``, extracted core, no mismatch, 27 C) keeps the right code at tt, ff, sf
   and fs but code 4 at ss. A copy of the ss deck with its waveforms saved showed
   the tap settling slowly through the high resistors and WARN falling 38.6 ns
   after the tap moved, on the edge that samples it.

   Two sizing attempts on the comparator followed, and neither was kept:

   * Bias resistor of twelve strips instead of twenty, which raised the bias from
     0.57 to 0.92 uA at tt (hand deck, schematic). The release fell to 19.4 ns
     extracted at tt and 23.1 ns at ss (8.8 and 10.1 ns on the schematic), and the
     cal bench kept the right code at every corner. The offset row at tt (30
     samples, extracted) gave a 3 sigma range of -47.3 to 46.0 mV and the
     hysteresis stayed at 40.6 to 50.6 mV, and the idle current at ff stayed at
     2.54 uA. The power bench at tt, however, gave 351.2 uW against the limit of
     350 uW, with 3.64 uA in the comparator (348.9 uW and 2.36 uA with twenty
     strips, same bench).
   * Tail, gain-stage load and hysteresis source 1.5 times wider, with the twenty
     strips. The release only fell from 27.9 to 26.1 ns at tt and from 33.4 to
     31.4 ns at ss (hand deck, extracted), so the tail and load currents alone
     do not set the release.

   The comparator keeps its sizes. The ss code was then mended in the search
   logic (see Search wait of three cycles).

Via3 under the edge of a larger MIM plate
   Drawn at 35 x 35 um, the reference's MIM plates failed Magic's m4.3 (met4 enclosure
   of via3, 0.065 um) 232 times along their top row of vias, since the top plate's met4
   stops 0.2 um short of the capacitor's edge and the via array's last row reached to
   0.24 um of it; at 22 um the rows had happened to stop short. The via array now ends
   a full enclosure under the met4 (core DRC clean; the replica's decap lost no row).

Spines without room in the tiered keeper
   The first placement of met3 spines only looked at x positions between a net's own
   stubs, and with the KEEP_N buffer tried in the keeper BL found none that kept the
   met3 pitch from the spines beside it (``draw_core.py`` stopped with "no room for the
   spine of BL"). Spines now take any x across the cell, nearest the net's stubs first.

Model and logic
---------------

Read inverter's trip from a triangle
   The first model bench took the read inverter's trip from the column's bitline
   forced up and down a triangle, as the mean of the levels at which RD passed half
   the supply going down and back up, to cancel the lag. At ss and 0 C that gave
   0.36 V, but the static trip (a DC sweep, ``benches/model_inverter.sp``) is
   0.51 V: the long hvt pull-up restores RD so slowly that RD was still low on the
   way down at 0.32 V. The trip is now taken from the DC sweep.

Read inverter's delay after the trip
   The model first let RD fall a fixed delay after BL passed the trip, the delay
   of the inverter driven by a ramp at BL's slope there. Its read was 26.5 % short
   at ss, 13.3 % at fs and 10.8 % long at ff (model bench at each corner, core
   extracted), with 2.5 % at tt. BL itself followed the transistors within 1 %
   up to 0.5 V at ss, but there BL comes to rest a few hundred millivolts above
   the trip, and the transistors' RD fell at 2.43 ns with BL at 0.71 V, 1.8 ns
   after BL passed 0.51 V: near its trip the inverter's pull-down barely exceeds
   its pull-up, and RD's charge drains slowly. RD now falls once the inverter's
   net pull-down current with RD at half the supply (the DC sweep), integrated
   along BL's path, has drawn C_RD VDD/2, C_RD being fitted on three BL ramps of
   0.25, 1 and 4 V/ns (4 to 7 fF) and taken at the read's slope. The read's own
   charge at ss matched the slowest ramp's within 3 %. The errors then fell to
   0.8 % at ss and 1.9 % at fs, 4.7 % at tt, 6.0 % at sf and 13.0 % at ff.

Word line's edge in the model
   At ff the model's read was still 13 % long: the word line takes 0.23 ns from
   10 % to 90 %, and the transistors' bitline had already risen 50 mV when the
   word line passed half the supply, where the model started it from VSS. The
   model now scales the selected cell's current by the word line's turn-on, its
   current into a bitline held at VSS through the edge as a share of its settled
   value (block run), and steps BL in time from 0.4 ns before the 50 % point. The
   plain read then agrees within 0.1 % at tt, 2.2 % at ss, 2.6 % at ff, 0.9 % at
   sf and 0.8 % at fs.

Keeper's decision in the model
   With the latch deciding on BL at the fire (FIRE_B at half the supply), the
   model left the keeper off at ff, where BL was 0.31 V at the fire against the
   0.36 V reference, while the transistors' keeper came on and read 12.9 % faster
   than the model. The drawn latch regenerates for 0.28 ns at ff with BL still
   rising, so the model now takes BL where the block run's latch has pulled the
   keeper's gate to half the supply. The armed read then agrees within 2.5 to
   4.0 % at the five corners.

Bitline capacitance measured
   The model bench measures the bitline's capacitance as the difference of the
   forced bitline's currents going up and down the triangle: 59 fF at the
   read inverter's trip at tt, 54 to 61 fF over the corners at 0 to 85 C (core
   extracted, MN2 at 0.5/0.84). A
   lone selected cell adds about 9 fF to its bitline, an idle one 1.5 fF, and the
   column's devices and the 12 fF of wire the rest. The plan's 25 fF did not count
   the selected cell's channel and inner node, the read inverter's long pull-up
   gate or the latch's input pair.

Icarus and the model
   Icarus 13 has no real-valued nets, so the model's VDD and VSS are real
   variable ports. A ``case`` on a string failed at run time with an operand
   width mismatch, so parameters are looked up with ``==``. A void function that
   called a task crashed vvp, and a task's output written straight into an
   element of an array indexed by a loop variable gave wrong reads, so the read
   goes through tasks and scalars. Flops with an asynchronous reset see no
   falling edge when RST_N starts at 0 from its declaration, so the benches start
   RST_N and EN unknown and drive them at 1 ns, as a supply's rise would.

First runs of the logic's flow
   The stock flow on ``odiram_ctrl`` first stopped in clock-tree synthesis: on a
   60 um core the detailed placer could not legalise the hold buffers (DPL-0036),
   and the resizer hit its buffer limit on 59 hold endpoints (RSZ-0060). The
   endpoints were the data and address inputs, taken with no hold time against a
   clock 0.31 ns late through its gate at the fast corner, and RST_N, which also
   opens the strobes' latches and so met a clock-gating check at the falling edge.
   The constraints now give the user's inputs 0.5 ns of hold (the datasheet's), RD
   0.6 ns after the strobe's fall (the precharge starts 0.65 ns or more after it,
   row decoder bench at ff), and RST_N, an asynchronous reset released while the
   clock is low, no timed path; the die is 120 um. Both blocks then routed with no
   violation (hand runs of the flow, then the flow bench).

Icarus runner in a relative folder
   Once the logic bench, the model's read and the calibration sweep shared one
   Icarus runner, which runs vvp in the bench's folder, ``make datasheet-plots``
   gave its folders as relative paths and vvp could not open the compiled bench.
   The runner now takes the folder and the parameter file as absolute paths, and a
   test runs it from a relative folder.

Benches and tools
-----------------

Comp bench stopped on an unarmed hot read
   At ff with 1.62 and 1.8 V, where the warning stayed low, the comp bench exited
   with "meas tran t_gate ... failed!" instead of printing ``warning_hot = 0``. Its
   stand-ins fire the replica bitline whatever the warning, but column 0's keeper
   gate falls only in an armed read, and a failed measure stops every command
   bench. The gate's measure now runs only once KEEP_N has fallen, and the bench
   prints the warning, the access and the fire for an unarmed read (a test checks
   the guard's place in the deck).

Offset ramp short of the lower trip
   The offset bench first ramped VLEAK 80 mV either side of the tap. The lower
   trip lies about 50 mV of hysteresis under the offset, so in three crossing
   samples with an offset near -35 mV the warning never rose again on the falling
   ramp, and in one at fs, 1.98 V, 85 C the operating point started on the low
   branch and never switched. Those samples gave no value (make crossings,
   comparator and ladder extracted). The ramp now spans 150 mV either side of the
   tap at the same 16 mV/us, so every sample starts outside the hysteresis and
   crosses both trips. At sf, 1.62 V, 0 C the drawn comparator's WARN then
   wobbled back across half the supply for about 2 ns during its slow fall,
   because the switching kicks VREF, and the bench read that as the lower trip
   (hysteresis near 0 mV in nine samples). Each trip is now measured on its own
   half of the ramp. The offset row at tt (``signoff sim``, 30 samples, comparator
   and ladder extracted) gives a value in every sample, -27.7 to 19.8 mV with a
   3 sigma range of -45.7 to 42.0 mV and 38.7 to 50.3 mV of hysteresis.

Trip read during the switching kick
   The trip_margin bench read the tap level at the moment WARN crossed half the
   supply. At that moment the falling WARN kicks VREF down by about 4 mV through
   the pair and the wiring, so the found trip lay about 4 mV under the level at
   which the comparator decided, and the kept tap lay about 6 mV under it instead
   of the 2 mV that the row states. The bench now reads the tap 100 ns before the
   crossing and ramps it at 2.5 mV/us instead of 10 mV/us, so the ramp moves it
   by only 0.25 mV in that time. Both changes move the kept tap towards VLEAK, so
   the row is stricter than before. At tt the margin from VLEAK before enable
   fell from 6.5 to 0.9 mV (``signoff sim``, core extracted). The comparator
   without the start-up hold fails this bench with ``warning_after = 1``.

   With the hold, WARN starts low after enable, and rising from there takes more
   than the hysteresis. At sf the ramp starts only 42 mV above VLEAK, about one
   hysteresis, so the ramp deck now selects the next higher tap first and moves
   to the aimed one at 800 ns, as the search arrives at a code. The trip moved by
   at most 0.1 mV at any corner, and the row gives ``warning_after = 0`` at tt,
   ss, ff, sf and fs.

Transient step capped at the print step
   ``.tran 20p`` limits ngspice's largest step to 20 ps, which took the calibration
   bench past 10 minutes and the whole-macro march far past its budget. The long
   benches print at 0.5 to 1 ns and let the step follow the truncation error.

Measures in the netlist rerun the transient
   A deck with ``.meas`` cards outside its ``.control`` block and a ``run`` inside
   it ran the whole transient twice in batch mode, the second time with every
   parameter measure failing. The march took 36 minutes at tt instead of about 20,
   and the power figures came out as failed. Every measure now sits in the control
   block.

KLU on the whole macro
   An early trial ran the first 100 ns of the march five times slower under KLU
   than under the default solver. On the current netlist (hand runs of the signoff
   deck at tt, schematic) a full march took 1168 s of CPU under KLU against 2527 s,
   with 59325 against 59334 Newton iterations, every bit read back, and all 488
   DOUT edges within 11 ps of each other. The whole-macro and core benches now
   select KLU: power (357 s against 800 s), idle, cal (93 s against 165 s), hold and
   keepers_on, each with the same figures (signoff sim at tt, keepers_on at ff).
   hold_reads ran slower under KLU and keeps the default. Three other levers on a
   300 ns march window gave little: a 2 ns step ceiling instead of 0.5 ns cut the
   iterations by 3%, third-order Gear by none, and ``itl4`` 30 changed nothing,
   so the 22% of rejected time points are truncation-error rejections, not Newton
   failures.

Device bypass on the march
   ngspice evaluates every device at every Newton iteration unless bypass is set,
   and leaves it off. A 200 ns window of the power deck at tt (hand runs,
   schematic) took 4.8 Newton iterations a time point whatever ``vntol`` (1e-5,
   1e-4), ``abstol`` (1e-11, 1e-10), ``gmin`` (1e-12) or ``itl4`` (5) were, and
   with the sensor and the search taken out it kept the same 856 time points, so
   the step count is set by the edges in the core and the logic. Bypass took the
   window from 95 to 75 s of CPU. On the whole march at tt (hand runs of the
   signoff deck, schematic, one thread each, beside other jobs) it took 700 s
   against 974 s, and a 2 ns step ceiling in place of the 0.5 ns print step took
   it to 657 s, with no bit error and all 488 DOUT edges within 0.1 and 1.2 ps of
   the run without either. At ss and sf together (``signoff sim``) the two cut the
   CPU from 2522 s to 1787 s, again with no bit error, but at ss sixteen DOUT
   edges came 7.65 ns early. A copy of both ss decks cut at 660 ns, with the
   control nodes saved, showed DOUT0 falling at 623.5 ns while ACC_RD was still
   high: the negative-edge DOUT flop let RD through its slave latch with no clock
   edge, which the run without bypass did not do. A flop whose output moves
   without its clock is a fault of the integration, not of the circuit, so the
   march runs without bypass and with the 0.5 ns step as before.

   Bypass moved other figures too. The read bench at ss gave 2.588 ns against
   2.443 ns, the power bench at tt 315.2 against 309.3 uW, and the cal bench at
   tt moved VLEAK by 6 mV and its largest kick from 3.0 to 7.0 mV (``signoff
   sim`` each, with and without). With 5 ps steps, or on a node that rests on
   femtoamps, a device's terminals move less than the tolerance at every step,
   so its stale evaluation is never refreshed. No bench takes it.

The march back on the trapezoidal rule
   Gear had been taken for the march when the trapezoidal rule stepped 0.33 ns
   across a WZ fall and moved Q of a written cell by 1 V (large steps across the
   WZ edge, above). The cell has since been rebalanced, with MP2 at 12/0.4 and MN1
   at 3.0/0.35. On a 200 ns power window at tt with a 2 ns step ceiling (hand
   runs), Gear took 6049 Newton iterations and 982 time points against 4456 and
   695 for the trapezoidal rule. The whole march was run both ways at every corner
   (``signoff sim``, schematic, eight runs side by side), with the Q, QB and X
   nodes of all 256 cells saved and their extremes printed:

   ======  ==========  =========  ==================  ==================
   corner  bit errors  DOUT edge  cell nodes, trap    cell nodes, Gear
           trap        shift      min to max, V       min to max, V
   ======  ==========  =========  ==================  ==================
   tt      0           22 ps      -0.528 to 1.924     -0.557 to 1.916
   ss      0           17 ps      -0.476 to 1.757     not saved
   ff      0           24 ps      -0.518 to 2.064     -0.563 to 2.057
   sf      0           29 ps      -0.430 to 1.747     not saved
   fs      0           32 ps      -0.468 to 1.688     -0.502 to 1.684
   ======  ==========  =========  ==================  ==================

   The edge shift is the largest over all 488 DOUT edges against the Gear run of
   the same corner (the ss and sf Gear runs are those of the bypass trial). The
   extremes below VSS and above the supply are the X nodes' coupling as the word
   lines fall, the same under both rules, and nothing like the 2.09 V of the old
   fault. The five trapezoidal runs took 75.0 minutes against 63.8 for three Gear
   runs, 15.0 against 21.3 minutes a run, so the march now runs on the
   trapezoidal rule. The write bench keeps Gear with its 50 ps ceiling, which
   matched a 5 ps trapezoidal run in a quarter of the time.

Step ceilings on the march and the cal bench
   ngspice takes the print step as the largest step unless ``.tran`` names
   another. Copies of the CI run's decks at tt, run side by side (hand runs,
   schematic for the march, core extracted for cal), gave:

   =====================  ===========  ==========================================
   deck, step ceiling     CPU          figures against the 0.5 or 1 ns ceiling
   =====================  ===========  ==========================================
   march, 0.5 ns          674 s        no bit error
   march, 2 ns            635 s        no bit error, DOUT edges within 0.07 ps
   march, 5 ns            651 s        no bit error, DOUT edges within 16.6 ps
   cal at tt, 1 ns        82 s         code 3, 20 cycles, kick 3.03 mV
   cal at tt, 5 ns        73 s         the same, threshold error within 0.01 mV
   cal at ss, 5 ns        81 s         code 3, 20 cycles, kick 2.71 mV, as in CI
   power, 0.5 ns          221 s        315.41 uW
   power, 2 ns            224 s        315.18 uW
   =====================  ===========  ==========================================

   The march takes the 2 ns ceiling and the cal bench the 5 ns one. The power
   bench gained nothing and keeps its 0.5 ns. With these and the trapezoidal
   march, CI held to two cores of this machine used 82.1 CPU minutes in 42
   minutes, the march 10.2 minutes a corner, every corner reading back. The
   next two-core run, of the final commit with the same netlists, used 95.3 CPU
   minutes in 49 minutes, and its march at fs took 13.9 minutes. On all
   eight cores, eight runs at a time, the same commit used 117 CPU minutes and
   14.0 minutes a march, as side-by-side runs slow each other.

The march's cost by part
   In a 300 ns window of the march at tt (hand runs of the CI deck with
   ``rusage``), device evaluation took 79 % of the analysis (134.6 of 170.1 s),
   the factor and solve 12 %, and the parse and subcircuit expansion another 26 s
   before it. The window took 8182 Newton iterations for 1219 accepted and 275
   rejected time points, 6.7 iterations a point. Without the sixteen keepers it
   took 8151 iterations, and with the default gmin of 1 pS instead of 1 fS 8049,
   so neither the sense nor the femtoamp nodes set the iteration count; the sense
   costs about its share of the devices, some 9 %. The same deck took 188 s and
   235 s in two runs on this machine, which is how far its speed moves CI's CPU
   time between runs.

Kit devices carry their model bins
   Each MOSFET of the kit is a subcircuit that holds its own binned model cards
   (48 for nfet_01v8, pfet_01v8 and pfet_01v8_hvt, 40 and 42 for the lvt
   devices), because the cards read the instance's width. ngspice copies every
   card into every instance: a deck of 1000 identical nfet_01v8 held 780 MB, and
   the macro's decks hold about 3 GB. In a timing test of 1000 nfets, each
   loading a resistor and a capacitor through 20 ns of gate pulses (hand runs,
   tt), the kit's devices took 15.1 s of analysis against 7.9 s for the same
   devices on one global copy of the cards with the instance's width written in,
   with the same 4294 iterations and the same node voltages to seven digits, so
   about half of each Newton iteration's device time is spent walking the unused
   copies. The global copy is a test of the cost only: the sign-off loads the
   kit's own library, and the project's netlists place the kit's devices.

   Side by side runs do not add to it: six copies of a 400 ns march window at
   once took 221 to 223 s of CPU each, against 225 s for one beside lighter runs
   (hand runs, tt). The spread of CI's CPU time between runs on this machine
   comes from the machine, not from the number of runs at once.

The sign-off's CPU by bench
   With the march at about 11 minutes a corner, the other benches had about 60
   CPU minutes in the clean-clone run of the last model and flow commit, against
   the 40 that the plan leaves them. Steps and solvers were tried bench by bench
   on copies of the CI decks (hand runs, one corner each), keeping a change only
   where every printed figure stayed within the bench's own accuracy:

   ===========  ============================================  =====================  ============================================
   bench        change                                        CPU                    figures
   ===========  ============================================  =====================  ============================================
   offset       10 ns steps, not 2 ns                         6.1 to 1.4 s           offset and hysteresis within 0.1 mV
   keepers_one  KLU, 50 ps ceiling                            6.3-10.8 to 4.2-5.1 s  BL peak within 0.6 mV, offset within 0.01 mV
   rowdec       KLU                                           48 to 33 s at ss       the same at ss; at tt phase A 1.4% shorter
   keepers_on   100 ps ceiling, not 50 ps                     50 to 34 s at ff       errors 0, RD of a 1 within 0.4 mV
   write        KLU, 100 ps ceiling                           2.6-3.0 to 1.9 s       Q within 0.2 mV, edges within 2 ps
   power        run ends with the window                      267 to 213 s           the same 321.07 uW
   comp, idle   search state taken at 1.385 us, not 3.185 us  77 to about 38 s each  the same code and figures (comp 4.96%)
   march        one idle cycle at the end, not two (1360 ns)  about 3%               the last read is sampled at 1359 ns
   hold_reads   2 or 5 ns ceiling                             no gain                not taken
   hold         5 us ceiling                                  8% less                not taken
   idle         50 ns ceiling                                 no gain                not taken
   offset       KLU                                           slower                 not taken
   ===========  ============================================  =====================  ============================================

   The idle bench's quiet deck spends three quarters of its 809 time points in
   the first 200 ns, where the macro resets, writes and reads, so its stopped
   clock costs little.

Power and standby figures that moved with the solver
   Under KLU the power bench gave 361.1 uW at tt against 354.9 uW under the
   default solver, all of it in the core supply. The saved node voltages showed
   why: the array has no unique operating point, and the two solvers left
   different cells at 1 at time zero, so the writes in the measured window
   flipped different counts of cells. The idle bench moved by 2% for the same
   reason. Both benches now start every word at the checkerboard through an
   ``.ic`` card typed out with their stimulus, so half the bits written in the
   power window flip, as with random data. Power is then 353.16 uW under the
   default solver and 353.15 uW under KLU (hand runs, schematic, Gear).

Low clock read under VSS
   After the search's wait grew, the comp bench stopped at ff with "the clock is
   not low where the search state is taken": the clock at that instant read
   -29 uV, a buffer's undershoot, and the check asked for a level from 0 up to
   half the supply. The check now takes a level from a tenth of the supply under
   VSS up to half of it, with tests on both sides of each bound.

ngspice control traps
   ``{vdd/2}`` is not substituted inside ``.control``, ``>`` is read as a
   redirect (use ``gt``), vectors of the ``op`` plot are gone after ``tran``, and
   a measure named like a node hides ``v()`` of that node afterwards.

One mismatch draw at two temperatures
   The sign-off passes a sample to a command bench as ``MC_MM_SWITCH=1`` and
   ``.option seed=N`` in ``$SIGNOFF_HEADER``. The kit draws each device's mismatch
   as its instance is expanded, so two runs whose decks hold the same instances in
   the same order get the same draw. The cal_mismatch bench places the replica,
   ladder and comparator first, changes only sources and ``.temp`` between its
   runs, and fails when VLEAK before enable differs by more than 0.1 mV between
   its search run and its held run.

Icarus 13
   ``$isunknown`` on a concatenation flagged known values, so the testbenches
   use a reduction XOR compared with ``1'bx``.
