Odiram datasheet
================

Odiram is a 16-word by 16-bit SRAM macro in SKY130 at 1.8 V, the packet buffer of a
low-power radio's baseband. Each word is one row of single-ended 5T loadless cells,
so every access reads or writes a whole word. A replica of sixteen dummy cells tracks
the leakage that slows the read of a stored 0, a comparator holds it against one tap
of a six-tap ladder chosen at power-up by a search in logic, and when the die runs hot
the warning arms clocked PMOS keepers on the bitlines, meant to restore read speed
(in the macro's own hot read at ff they save 5 to 7 %; Read access).

Every figure below names the run that made it and whether it comes from the
schematic, from the drawn core (replica, ladder, comparator, keeper with its latch,
replica bitline and sense reference) extracted, or from the real-number model. "CI"
is the clean-clone run of ``.ci/run`` that the README records; "datasheet runs" are
``make datasheet-plots`` (the model bench at every corner and 0, 27, 55 and 85 C,
which also runs the transistor reads beside the model) and the vleak bench at every
corner at 27 C, both on the commit that this datasheet describes.

Pins
----

==========  =========  ==============================================================
pin         direction  function
==========  =========  ==============================================================
CLK         in         clock, 50 MHz; an access runs in the high half, the bitlines
                       are precharged in the low half
RST_N       in         asynchronous reset, low active; release it while CLK is low,
                       and only once EN has been high for the settle time below
EN          in         enables the comparator, the ladder, the keepers' reference and
                       the keepers; low for standby
CS, WE      in         access select and write enable, taken at the rising edge
A[3:0]      in         word address, taken at the rising edge of a selected cycle
D[15:0]     in         write data, taken at the rising edge of a write cycle
DOUT[15:0]  out        read data, changed after the falling edge that ends a read
WARN        out        the comparator's leakage warning (high when the die runs hot
                       against the kept tap)
CAL_DONE    out        the tap search has ended
CAL_FAIL    out        the search ended with every code warning and kept code 5
TAP[2:0]    out        the kept tap code
VDD, VSS    supply     1.62 to 1.98 V
==========  =========  ==============================================================

Timing
------

::

            ____      ____      ____      ____
   CLK  ___|    |____|    |____|    |____|    |____
          ^ CS WE A D taken at the rising edge
   CS   ==X=========X=========X======
            :  WL up 0.66 to 1.21 ns after CLK (row decoder)
   WL   ____/‾‾‾‾\__          (precharge lets go of BL ahead of WL)
   BL   ____/‾‾‾‾‾‾\_         (stored 0: BL rises, RD falls)
   RD   ‾‾‾‾‾‾\____/‾         WL to RD 0.54 to 2.29 ns over the corners
   DOUT ==========X=========   changed after CLK falls

A read and a write each take one cycle. Inputs are taken at the rising edge; the
logic's timing assumes they change from 0.5 ns to 4 ns after an edge (the OpenROAD
flow's constraints, ``flow/odiram_ctrl.sdc``). The access runs while CLK is high and
ends when CLK falls, which closes the output register, releases the keepers and
starts the precharge; if CLK stays high, a timer ends it after 14.6 to 29.5 ns (row
decoder bench, CI). A write drives the bitline to D with WL and WZ high for 2.9 to
5.8 ns (phase A). In phase B, with WL and WR high for 2.7 to 6.1 ns, the driver pulls
the bitline of a written 1 to VSS and leaves that of a written 0 floating, where the
cell holds it as in a read (row decoder bench, CI, every corner, at the 50 MHz clock;
both phases at least 2.5 ns).

The routed control block, timed at the slow Liberty corner (ss, 1.60 V, 100 C) with a
5 % derate, changes DOUT 3.3 ns after CLK falls (a hand run of OpenROAD's path report
on the flow bench's routed netlist and extraction); the user's register takes it at
the next rising edge.

Operating range
---------------

Supply 1.62 to 1.98 V, temperature 0 to 85 C. The sign-off's corners are typical
(tt, 1.80 V, 27 C), slow and cold (ss, 1.62 V, 0 C), fast and hot (ff, 1.98 V, 85 C),
and the two skews hot (sf and fs, 1.62 V, 85 C); each row runs at the corners that
the sign-off table shows. ``make crossings`` runs the shortest benches at the
crossings that the corners leave out (Crossings document).

Power-up, calibration and the settle time
-----------------------------------------

After the supply rises, hold RST_N low and raise EN. The replica's node VLEAK rests on
femtoamp currents and settles slowly; it must be within a fifth of a fine ladder step
of its level before the search runs. Settle time from a 10 us supply ramp at 27 C to
within VDD/100 of the settled level (vleak bench, datasheet runs, replica extracted):

======  =========  ============  ====================
corner  VLEAK      settle, ramp  settle from VLEAK at
                                 VDD
======  =========  ============  ====================
tt      0.407 V    1.18 s        1.72 s
ss      0.368 V    3.69 s        5.67 s
ff      0.426 V    0.40 s        0.55 s
sf      0.083 V    0.34 s        0.45 s
fs      0.380 V    5.54 s        8.17 s
======  =========  ============  ====================

**EN must be high for 5.6 s before RST_N rises.** The search then steps the tap from
code 0 (the highest tap) down and keeps the first code whose warning is low; it ends
within 32 cycles at every corner (cal bench, CI). If EN falls during the search, the
search returns to code 0 and judges it again only 818 ns after EN rises, past the
comparator's start-up.

Sensor levels and taps
----------------------

VLEAK falls as the die heats, because the lvt sink's leakage grows faster than the
long pfet's off current. Its settled level (operating point of the replica, datasheet
runs, replica extracted) against the taps at 27 C (the cal bench's runs of
2026-12-26, ``signoff sim`` at 27 C, ladder extracted):

======  =======  =======  =======  =======  ===========================================
corner  0 C      27 C     55 C     85 C     taps 0 to 5 at 27 C
======  =======  =======  =======  =======  ===========================================
tt      0.596 V  0.407 V  0.224 V  0.067 V  0.629 0.539 0.449 0.359 0.270 0.067 V
ss      0.635 V  0.368 V  0.199 V  0.078 V  0.566 0.485 0.404 0.323 0.243 0.061 V
ff      0.622 V  0.426 V  0.223 V  0.051 V  0.692 0.593 0.494 0.395 0.297 0.074 V
sf      0.266 V  0.083 V  0.019 V  0.012 V  0.566 0.485 0.404 0.323 0.242 0.061 V
fs      0.822 V  0.380 V  0.210 V  0.105 V  0.566 0.485 0.404 0.324 0.243 0.061 V
======  =======  =======  =======  =======  ===========================================

The taps are fractions of VDD (0.350, 0.300, 0.250, 0.200, 0.150 and 0.0375). VLEAK
is not: at a given temperature the replica holds it a nearly fixed drop under VDD, so
it moves about 0.97 V for each volt of supply while the fine taps move 0.15 to 0.35 V.
A fast die at 27 C therefore sits under every fine tap at 1.62 and 1.8 V and keeps
the coarse tap (code 5). The search must run at the supply at which the macro then
works. A supply that falls after calibration brings VLEAK nearer the kept tap and
can raise the warning early, and one that rises delays the warning.

The comparator's upper trip lies within 3 mV of the tap from 40 mV to 0.6 V, and its
hysteresis is 20 to 23 mV, growing near the top of the ladder at 1.62 V (29 mV at
0.45 V), at every corner at 27 and 85 C (hand sweeps of the schematic comparator
against an ideal reference). The comparator warns once VLEAK falls under the kept
tap by its offset and hysteresis. With the code found at 27 C and held, heating to
85 C raises the warning at every corner and supply below. The codes come from the
cal bench (``signoff sim`` at 27 C and each supply, sensor extracted, 2026-12-26),
and the hot columns from a hand deck of the extracted replica, ladder and comparator
at 85 C with that code held, read 1.2 us after EN rises. At ff the comp bench in CI
judges the same at 1.62, 1.8 and 1.98 V (``comp_warning_supply`` and
``comp_warning``).

======  ======  ===========  ====  ===========  ========  ==========
corner  supply  VLEAK, 27 C  code  VLEAK, 85 C  kept tap  WARN, 85 C
======  ======  ===========  ====  ===========  ========  ==========
tt      1.62 V  0.233 V      5     0.031 V      0.061 V   high
tt      1.80 V  0.409 V      3     0.072 V      0.359 V   high
tt      1.98 V  0.586 V      2     0.216 V      0.494 V   high
ss      1.62 V  0.370 V      3     0.084 V      0.323 V   high
ss      1.80 V  0.548 V      2     0.228 V      0.449 V   high
ss      1.98 V  0.726 V      0     0.401 V      0.692 V   high
ff      1.62 V  0.087 V      5     0.015 V      0.061 V   high
ff      1.80 V  0.254 V      5     0.023 V      0.067 V   high
ff      1.98 V  0.428 V      3     0.056 V      0.395 V   high
sf      1.62 V  0.085 V      5     0.015 V      0.061 V   high
sf      1.80 V  0.252 V      5     0.024 V      0.067 V   high
sf      1.98 V  0.427 V      3     0.059 V      0.395 V   high
fs      1.62 V  0.381 V      3     0.109 V      0.324 V   high
fs      1.80 V  0.558 V      2     0.260 V      0.449 V   high
fs      1.98 V  0.736 V      0     0.430 V      0.692 V   high
======  ======  ===========  ====  ===========  ========  ==========

At ss and fs at 1.8 V the search keeps code 2 although VLEAK lies 9 and 19 mV over
tap 1, because the extracted comparator releases WARN too slowly at that overdrive
for the search's 60 ns wait (the comparator's release in the design notes).

The model's calibration sweep (``calibration.png``, datasheet runs) gives the code
kept and the temperature at which the warning rises for every VLEAK at 27 C from
10 mV to 0.8 V, on each corner's parameters at its own supply. A die that keeps a
fine tap warns from 28 C, when VLEAK lies just over the tap, to 78 C near the top of
the sweep. One that keeps the coarse tap (VLEAK from about 70 to 290 mV) warns from
35 to 84 C, and one whose VLEAK lies under the coarse tap ends the search with
CAL_FAIL and warns at once. At fs two dies on the coarse tap, with VLEAK near 0.24 V,
do not warn by 85 C, although their VLEAK keeps falling as they heat further. Each
die of the sweep is the corner's replica moved by a fixed shift in the model, not a
transistor run of its own.

.. image:: vleak_taps.png

.. image:: calibration.png

Read access
-----------

The main figure is the time from the word line at 50 % to the read output at 50 %
for a stored 0, 3.5 ns or less at the worst corner. The read bench (CI) gives 2.29 ns
at ss, its worst corner, with the keeper and its reference extracted. Read access
against temperature, with the keepers held off and armed, from the model (lines) and
the transistor read of the same run (markers), datasheet runs:

.. image:: read_temperature.png

.. image:: read_waveform_ss.png

The keepers' delay gain in the sign-off table (``comp_gain``, 16.5 % at ff, CI) is
the comp bench's: a read bench whose stand-ins for the row decoder raise the replica
row together with the read's word line, with the read edge placed so that KEEP_N
falls about 0.2 ns before the precharge lets go. In the macro the row decoder raises
the replica row only once KEEP_N is down, and the keepers save far less. Hand copies
of the idle bench's armed read (the deck of the clean-clone run of 27f18a3, whose
circuits and figures are those of CI, at ff, 1.98 V, 85 C, code 3 held, a stored 0
in row 0 over rows of 1s) give:

==========  ==========  ===========  =========  ============  ===========  ===========  =====
keeper      control     KEEP_N vs    fire       stored 0's    keeper's     access       saved
            logic       release      after WL   BL at fire    gate after   armed /
                                                              WL           held off
==========  ==========  ===========  =========  ============  ===========  ===========  =====
schematic   kit         90 ps        169 ps     0.225 V       none         480.5 /      6.5 %
            netlists    before                                             514.1 ps
schematic   wired       70 ps        195 ps     0.255 V       none         514.6 /      7.4 %
                        before                                             555.9 ps
extracted   kit         55 ps        508 ps     0.550 V       672 ps       517.9 /      5.9 %
            netlists    after                                              550.1 ps
extracted   wired       76 ps        506 ps     0.563 V       670 ps       545.8 /      5.3 %
                        after                                              576.4 ps
==========  ==========  ===========  =========  ============  ===========  ===========  =====

"extracted" is the drawn keeper, replica bitline and reference; "wired" is the
control logic's cells as their extracted layouts with 1.5 fF of routing per sink.
VREFK is 0.303 to 0.305 V at the fire. With the schematic keeper a stored 0's
bitline is still under VREFK at the fire and no latch turns its keeper on; with the
drawn keeper, whose load makes KEEP_N fall after the release, the replica row rises
211 to 213 ps after WL and the latch decides after RD has fallen.

Sign-off table
--------------

Every row of the sign-off configuration with its limit and the worst figure at each
corner in CI. "schematic" is what sign-off reports for this configuration; the
drawn core is simulated extracted wherever a bench places its cells directly (the
read, keeper, cal and comp benches), and the whole-macro benches (march, power,
idle) hold the schematic of every cell. The logic is the kit's cell netlists, without
junctions or wiring, in every bench but ``power_wired``, which places each of its
cells as the extracted layout with 1.5 fF of routing per sink. Rows that come from
the model, the logic around it, or the flow say so.

The table is typed out by ``scripts/results_table.py --rst`` from CI's ``values.csv``
(clean-clone run of 9b4cad5 on 2026-12-26, in which only ``comp_gain`` was missed;
its verdict was SIGNOFF FAIL because ``signoff/pending`` still listed
``power_avg_wired``, which the run met, and that row was then removed).

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - unit
     - tt
     - ss
     - ff
     - sf
     - fs
     - status
     - from
   * - store_typical
     - ≤ 0
     - \
     - 0
     - \
     - \
     - \
     - \
     - met
     - schematic
   * - store
     - ≤ 0
     - \
     - 0
     - 0
     - 0
     - 0
     - 0
     - met
     - schematic
   * - read_access
     - ≤ 3.5
     - ns
     - 1.023
     - 2.291
     - 0.5406
     - 1.043
     - 2.061
     - met
     - schematic
   * - read_access_stretch
     - ≤ 2
     - ns
     - 1.023
     - 2.291
     - 0.5406
     - 1.043
     - 2.061
     - missed (stretch)
     - schematic
   * - cal_cycles
     - ≤ 32
     - cycles
     - 20
     - 20
     - 20
     - 30
     - 20
     - met
     - schematic
   * - cal_warning_after
     - ≤ 0
     - \
     - 0
     - 0
     - 0
     - 0
     - 0
     - met
     - schematic
   * - cal_offset
     - reported
     - mV
     - -31.1 to 31.55
     - \
     - \
     - \
     - \
     - reported
     - schematic
   * - cal_threshold_error
     - reported
     - mV
     - -49.86
     - -46.37
     - -32.61
     - -24.41
     - -57.72
     - reported
     - schematic
   * - comp_warning
     - ≥ 1
     - \
     - \
     - \
     - 1
     - \
     - \
     - met
     - schematic
   * - comp_warning_supply
     - ≥ 1
     - \
     - \
     - \
     - 1
     - \
     - \
     - met
     - schematic
   * - comp_gain
     - ≥ 20
     - %
     - \
     - \
     - 16.5
     - \
     - \
     - missed
     - schematic
   * - read_snm
     - ≥ 120
     - mV
     - 220.9
     - 185.3
     - 224.5
     - 277.7
     - 139.1
     - met
     - schematic
   * - idle_current
     - ≤ 5
     - uA
     - \
     - \
     - 4.412
     - \
     - \
     - met
     - schematic
   * - power_avg
     - ≤ 350
     - uW
     - 300.9
     - \
     - \
     - \
     - \
     - met
     - schematic
   * - power_comparator_bias
     - ≤ 5
     - uA
     - 3.62
     - \
     - \
     - \
     - \
     - met (stretch)
     - schematic
   * - model_agreement
     - ≤ 15
     - %
     - 2.958
     - \
     - \
     - \
     - \
     - met
     - model against transistors
   * - logic_bench
     - ≤ 0
     - \
     - 0
     - \
     - \
     - \
     - \
     - met
     - logic around the model, Icarus
   * - logic_reset
     - ≤ 0
     - \
     - 0
     - \
     - \
     - \
     - \
     - met
     - logic around the model, Icarus
   * - flow_violations
     - ≤ 0
     - \
     - 0
     - \
     - \
     - \
     - \
     - met
     - OpenROAD flow
   * - flow_slack_slow
     - ≥ 0
     - ns
     - 0.4051
     - \
     - \
     - \
     - \
     - met
     - OpenROAD flow
   * - flow_slack_fast
     - ≥ 0
     - ns
     - 0.2087
     - \
     - \
     - \
     - \
     - met
     - OpenROAD flow
   * - hold
     - ≤ 0
     - \
     - 0
     - 0
     - 0
     - 0
     - 0
     - met
     - schematic
   * - clock_stopped_high
     - ≤ 0
     - \
     - 0
     - 0
     - 0
     - 0
     - 0
     - met
     - schematic
   * - write
     - ≤ 0
     - \
     - \
     - 0
     - \
     - 0
     - 0
     - met
     - schematic
   * - hold_mismatch
     - ≤ 0
     - \
     - \
     - \
     - 0
     - \
     - 0
     - met
     - schematic
   * - hold_sink_margin
     - ≥ 0
     - pA
     - \
     - \
     - 0.4386
     - \
     - 0.03901
     - met
     - schematic
   * - hold_reads
     - ≤ 0
     - \
     - 0
     - 0
     - 0
     - 0
     - 0
     - met
     - schematic
   * - write_phase_a
     - ≥ 2.5
     - ns
     - 3.805
     - 5.292
     - 2.914
     - 2.932
     - 5.794
     - met
     - schematic
   * - write_phase_b
     - ≥ 2.5
     - ns
     - 4.984
     - 2.885
     - 6.12
     - 5.562
     - 2.68
     - met
     - schematic
   * - phb_after_wz
     - ≤ 0.2
     - V
     - -0.01423
     - 0.001306
     - 0.00986
     - 0.001918
     - -0.00518
     - met
     - schematic
   * - access_timeout
     - ≥ 10
     - ns
     - 19.26
     - 26.5
     - 15.21
     - 14.59
     - 29.54
     - met
     - schematic
   * - trip_margin
     - ≤ 0
     - \
     - 0
     - 0
     - 0
     - 0
     - 0
     - met
     - schematic
   * - cal_mismatch
     - ≥ 1
     - \
     - \
     - \
     - 1
     - \
     - \
     - met
     - schematic
   * - cal_mismatch_quiet
     - ≤ 0
     - \
     - \
     - \
     - 0
     - \
     - \
     - met
     - schematic
   * - power_avg_wired
     - ≤ 350
     - uW
     - 344.1
     - \
     - \
     - \
     - \
     - met
     - schematic
   * - keepers_on
     - ≤ 0
     - \
     - \
     - \
     - 0
     - 0
     - 0
     - met
     - schematic
   * - keepers_one
     - ≤ 0
     - \
     - \
     - \
     - 0
     - 0
     - 0
     - met
     - schematic
   * - sense_threshold
     - ≥ 0
     - mV
     - \
     - \
     - 13.52
     - 34.05
     - 20.85
     - met
     - schematic
   * - vrefk_history
     - ≤ 10
     - mV
     - \
     - \
     - 0.4349
     - \
     - \
     - met
     - schematic
   * - model_keepers_agreement
     - ≤ 15
     - %
     - 5.411
     - \
     - \
     - \
     - \
     - met
     - model against transistors

Rows not met are listed in ``signoff/pending`` with their best figures and the
attempts made on them.

Standby and power
-----------------

With EN low and the clock stopped, the macro draws 4.41 uA at ff and 85 C (idle
bench, CI, whole macro on transistors), against 5 uA, and 3.99 uA when EN falls
after an armed hot read with the clock stopped high. Both figures are averaged from
1.2 to 2.2 us, when about 1.6 uA still charges the keepers' 10 pF reference towards
VDD after EN's fall; that part dies away within some 40 us, and the rest is about
2.8 uA by difference.

Average power at 50 MHz with alternating reads and writes, measured once the tap
search has ended and with the logic's cells as their extracted layouts and 1.5 fF
of routing per sink, is 344.1 uW at tt (power_wired bench, CI, whole macro on
transistors, drawn core extracted), of which the logic takes 112.1 uW, against the
limit of 350 uW. With the logic as the kit's cell netlists, which carry no junctions
or wiring, the power bench gives 300.9 uW at tt (CI, averaged while the search still
runs), and that figure leaves out most of the charge that the logic switches.
The comparator's bias is 3.62 uA.

Real-number model
-----------------

``model/odiram_model.sv`` is a real-number SystemVerilog model with the macro's
ports, which runs in Icarus. It holds the synthesisable logic itself (``odiram_ctrl``
and ``odiram_cal``) and the analog blocks as equations: the bitline charged by the
selected cell's read current, the idle cells' leakage and, once armed and decided,
the keeper, against the bitline's capacitance, with the word line's turn-on; the
read inverter drawing RD's charge; the decoder delay and the two write phases; VLEAK
against supply and temperature, from the balance of the replica's source, which grows
e-fold for each 0.28 V across it, against a sink that falls off within a few kT/q of
VSS, so that VLEAK never reaches 0 V; the taps; the comparator's offset, hysteresis,
rise, release and start-up, with the coarse tap's own trips at code 5. Its parameters
come from block simulations that the model bench makes at the same corner (the cell's
currents against the bitline, the bitline's capacitance, the inverter's static
transfer and output current, the keeper's current, the latch's timing, CLK to WL and
the write phases, VLEAK at 1.62, 1.8 and 1.98 V and at 27, 55 and 85 C, the taps, and
the comparator's offset and hysteresis at tap 2 and at the coarse tap). The model's read against the transistor
read of the same corner, datasheet runs:

======  =====  ===========  ============  ======  ===========  ============  ======
corner  temp   model, ns    transistors   error   model, ns    transistors   error
               held off     held off, ns          armed        armed, ns
======  =====  ===========  ============  ======  ===========  ============  ======
tt      0 C    0.975        1.008         3.3 %   0.771        0.817         5.7 %
tt      27 C   0.993        1.024         3.0 %   0.762        0.806         5.4 %
tt      55 C   1.029        1.042         1.3 %   0.759        0.796         4.7 %
tt      85 C   1.032        1.061         2.7 %   0.748        0.786         4.8 %
ss      0 C    2.219        2.290         3.1 %   1.774        1.851         4.2 %
ss      27 C   2.196        2.236         1.8 %   1.677        1.753         4.3 %
ss      55 C   2.158        2.196         1.7 %   1.604        1.672         4.0 %
ss      85 C   2.129        2.168         1.8 %   1.532        1.601         4.3 %
ff      0 C    0.492        0.502         1.9 %   0.406        0.427         4.9 %
ff      27 C   0.523        0.508         2.9 %   0.411        0.428         3.8 %
ff      55 C   0.538        0.543         0.8 %   0.414        0.441         6.0 %
ff      85 C   0.558        0.540         3.2 %   0.418        0.435         3.8 %
sf      0 C    1.050        1.075         2.3 %   0.984        1.039         5.3 %
sf      27 C   1.053        1.035         1.8 %   0.941        0.978         3.8 %
sf      55 C   1.055        1.071         1.5 %   0.901        0.950         5.2 %
sf      85 C   1.058        1.043         1.4 %   0.867        0.904         4.1 %
fs      0 C    2.151        2.207         2.5 %   1.637        1.700         3.7 %
fs      27 C   2.109        2.142         1.5 %   1.565        1.617         3.3 %
fs      55 C   2.064        2.094         1.4 %   1.491        1.548         3.7 %
fs      85 C   2.031        2.059         1.4 %   1.437        1.487         3.4 %
======  =====  ===========  ============  ======  ===========  ============  ======

The armed reads here arm the keepers through a stand-in for the control gate, so
they are a check of the model and not the comp bench's gain, which runs the real
logic from a calibration at 27 C, nor the macro's own armed read (Read access).
The bitline's capacitance that the model takes is 52 to 59 fF at the inverter's trip
over the corners and temperatures, the read current there 14 to 57 uA (datasheet
runs with the compact keeper).

Logic
-----

``odiram_ctrl`` and ``odiram_cal`` go through the kit's stock OpenROAD flow on
sky130_fd_sc_hd (``scripts/flow.py``, OpenROAD-flow-scripts' sky130hd platform) with
the 50 MHz clock, timed at the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C)
Liberty corners with a 5 % derate; both route without violation. The flow's own
``make lvs`` fails as installed on this machine, so it is not run. The logic bench
(``tb/odiram_logic_tb.sv``) runs the search from every replica position, EN low at
reset and pulsed at each code, writes and reads of every word cool and hot with the
keepers armed only inside reads, on the model's typical parameters; the reset test
(``tb/odiram_reset_tb.sv``) finds no unknown output after reset. The worst slack is
0.41 ns at the slow corner and 0.21 ns at the fast one (flow bench, CI; hold at the
fast corner on ``odiram_cal``).

Layout
------

The core (replica, ladder, comparator, sixteen keepers with their latches, the
replica bitline and the sense reference) is drawn by ``layout/draw_core.py`` and is
clean in Magic DRC and matched by netgen (``signoff run signoff/core.toml``, CI).
The array, row decoder, write drivers and logic are not drawn.

=====================================  ==============  ============
cell                                   size (um)       area (um^2)
=====================================  ==============  ============
replica                                232.7 x 19.2    4457.8
comparator                             104.6 x 18.8    1960.5
ladder                                 106.6 x 25.1    2680.9
keeper with its latch (one column)     11.3 x 23.0     260.6
strobe (replica bitline)               77.5 x 10.3     795.4
senseref (sense reference)             183.7 x 42.1    7741.5
core with sixteen keepers                              21806
=====================================  ==============  ============

.. image:: core_layout.png

Butterfly
---------

The read margin with the read port on is 139 mV at fs, its worst corner (mean less
three sigma over 30 samples, snm bench, CI, schematic), against 120 mV. The nominal
butterfly there (snm bench, datasheet runs, schematic):

.. image:: butterfly_fs.png
