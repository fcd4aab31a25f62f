# Odiram

Odiram is a 16-word by 16-bit SRAM macro for SKY130 at 1.8 V, the packet buffer
of a low-power radio's baseband. Each word is one row of single-ended 5T loadless
cells, so every access reads or writes a whole row. A replica of sixteen dummy
cells tracks the leakage of a stored 0, a comparator checks it against one tap of
a six-tap res_high_po ladder, and when the die runs hot and leaky the warning turns
on PMOS keepers on the bitlines. The tap is chosen at power-up by a small search in
SystemVerilog. Every circuit is hand-written SPICE simulated in ngspice, and the
logic is synthesised to sky130_fd_sc_hd and simulated as the kit's cell netlists,
which carry no junctions or wiring (the `power_wired` bench places each cell as its
extracted layout with a wire estimate), so the whole macro runs on transistors.

```
            A[3:0] CS WE D[15:0]       CLK RST_N EN
                 |            |          |    |    |
          +------v------------v----------v----v----v------+
          |  odiram_ctrl (SV)            odiram_cal (SV)  |
          +--+-------------+------------+------+------+---+
   a_q acc_rd acc_wr      d_q        keep_n  tap_sel[5:0] ^ warn
             |             |            |          |      |
   +---------v--+   +------v------+     |   +------v------+------+
   |  rowdec    |   |  wdrv x16   |     |   | ladder -> comparator|<-- vleak --+
   | WL WZ WR   |-->| (PHB)       |     |   +---------------------+            |
   | PRE, PHB   |   +------+------+     |                                 +----+----+
   | WLR WRR    |          | BL[15:0]   |                                 | replica |
   +-----+------+          |            |                                 | 16 cells|
         +--------->+------v------------v--+                              +---------+
         |          |  array 16 x 16 bitcell |
         |          +------+----------------+
         |                 | BL[15:0]
         |          +------v---------------------------+   +----------+
         |          | column x16: precharge to VSS,    |<--| senseref |
         |          | read inverter, keeper with latch |   | VREFK, EN|
         |          +------+--------------^------------+   +----------+
         |                 |              | FIRE_B
         +----------------------------> strobe (replica bitline)
                           | rd[15:0] -> output register in odiram_ctrl -> DOUT[15:0]
```

## How it works

A read raises WL and WR of one row. A cell holding 0 has QB high, so MP2 charges the
bitline through MN2 and MN3, and the column's read inverter, skewed to trip low,
pulls RD down. A cell holding 1 leaves the bitline at VSS. RD is therefore the
stored bit, and the output register takes it at the end of the access. A write
first drives the bitline to D with WL and WZ high (phase A). In phase B, with WL
and WR high, a 1 is finished by pulling the bitline to VSS, which takes QB down,
while for a 0 the driver lets the bitline float and the cell holds it as in a
read. The row decoder times the phases with a res_high_po and MIM delay line, and
raises PHB only once a replica of WZ, a quarter of a row with a quarter of its
driver, is down.
After every access WR and WZ fall, the bitline is precharged to VSS with WL still
high, and WL falls about 2 ns later, so the cell's internal node is discharged on
every cycle. The access ends when CLK falls, or, if CLK stays high, when a small
RC timer runs out after 14 to 30 ns. That one end closes the output register,
releases the keepers and starts the precharge, so a stopped clock never leaves a
row open.

The replica ties Q of sixteen dummy cells together on VLEAK, with QB at VDD and one
cell's sink connected. In this PDK the off current of the long MP1 is mostly gate
current and GIDL, which hardly changes with temperature, while the lvt sink grows
about twenty times from 27 C to 85 C. VLEAK therefore falls as the die heats (from
0.43 V to 0.05 V at ff and 1.98 V), the opposite of what the cell family's paper
describes, so the comparator warns when VLEAK falls below the kept tap. At a given
temperature the replica holds VLEAK a nearly fixed drop under VDD, so it follows
the supply about four times as fast as the fine taps do. A fast die at 27 C sits
at 0.43 V at 1.98 V but at 0.25 V at 1.8 V and 0.09 V at 1.62 V, under every fine
tap, and keeps the coarse tap (code 5, 0.0375 of VDD). The comparator's input pair
is standard Vt, so that it still decides with both inputs a few tens of
millivolts above VSS. At power-up `odiram_cal` steps from the highest tap (code 0)
downwards and keeps the first code whose warning is low, judging each code three
cycles after the tap moves. If EN falls during the search, the search returns to
code 0 and judges it again only about 820 ns after EN rises, since the comparator
holds its warning low for up to about 0.4 us after enable. The comparator has
about 22 mV of hysteresis, three times the largest kick on VLEAK, so a kick cannot
raise the warning at the kept tap. With the code held, heating a fast die to 85 C
brings the warning at 1.62, 1.8 and 1.98 V (the comp bench's `comp_warning` and
`comp_warning_supply` rows), and the warning turns the keepers on during reads.

Each column's keeper is two PMOS in series from VDD to the bitline. The upper one
conducts during reads while the warning is kept (KEEP_N low). The lower one is
driven by a clocked double-tail latch in the same cell, which compares the bitline
with VREFK, 6/40 of VDD (0.297 V at 1.98 V) from a divider with about 10 pF of MIM
on it that runs whenever EN is high, so that the sixteen latches opening and deciding
move it by a few millivolts whatever the reads before. KEEP_N opens the latch's first
stage. The row decoder releases the precharge from the last tap of its read chain,
so that KEEP_N, a gate after ACC_RD, can lead the release; with the drawn keepers'
load on KEEP_N it falls 55 ps after the release at ff (under Core layout). A
replica bitline (`strobe`), four cells holding 0 on a bitline of their own whose row
rises with the selected one once KEEP_N is down, fires all sixteen latches through
FIRE_B, and a latch whose bitline has passed VREFK pulls its keeper's gate low
until the access ends. The latch draws current only from KEEP_N's fall to its
decision, so nothing in it is biased while the keepers are not armed, and EN low
raises KEEP_N at once. The control logic arms the keepers with keep_en taken at a
falling clock edge.

| port | direction | function |
|---|---|---|
| CLK | in | clock, 50 MHz; access in the high half, precharge in the low half |
| RST_N | in | asynchronous reset, low active; the tap search starts when it rises |
| EN | in | enables the comparator, the ladder and the keepers; must be high for the settle time before RST_N rises |
| CS, WE | in | access select and write enable, registered at the rising edge |
| A[3:0] | in | word address |
| D[15:0] | in | write data |
| DOUT[15:0] | out | read data, valid from the end of the read access (the falling edge, or the time-out if CLK stays high) |
| WARN | out | leakage warning from the comparator |
| CAL_DONE | out | the tap search has ended |
| CAL_FAIL | out | the search ended with every code warning, and kept code 5 |
| TAP[2:0] | out | the kept tap code |
| VDD, VSS | supply | 1.62 to 1.98 V |

The two logic blocks, synthesised to sky130_fd_sc_hd and placed inside the macro:

| block | port | direction | function |
|---|---|---|---|
| odiram_ctrl | clk, rst_n | in | the macro's CLK and RST_N |
| odiram_ctrl | cs, we, a[3:0], d[15:0] | in | the macro's CS, WE, A and D, taken at the rising edge (a, d and the kind of cycle) |
| odiram_ctrl | rd[15:0] | in | the read inverters' outputs, taken when the read strobe falls |
| odiram_ctrl | keep_en | in | odiram_cal's keeper enable, taken at the falling edge to arm the keepers |
| odiram_ctrl | timeout | in | the access timer, which ends an access if CLK stays high |
| odiram_ctrl | a_q[3:0] | out | the registered address, to the row decoder |
| odiram_ctrl | acc_rd, acc_wr | out | the read and write strobes: CLK high, gated by the cycle's kind, cut by the timer |
| odiram_ctrl | keep_n | out | low in an armed read: opens the keepers' latches and the replica row |
| odiram_ctrl | d_q[15:0] | out | the registered write data, to the write drivers, clocked by the write strobe |
| odiram_ctrl | dout[15:0] | out | the macro's DOUT, closed by the fall of the read strobe |
| odiram_cal | clk, rst_n | in | the macro's CLK and RST_N |
| odiram_cal | en | in | the macro's EN: pauses the search while low and drops keep_en at once |
| odiram_cal | warn | in | the comparator's warning, through a two-flop synchroniser |
| odiram_cal | tap_sel[5:0] | out | one-hot select of the ladder's tap |
| odiram_cal | tap[2:0] | out | the tap code, the macro's TAP |
| odiram_cal | keep_en | out | the synchronised warning once the search is done, while EN is high |
| odiram_cal | cal_done, cal_fail | out | the macro's CAL_DONE and CAL_FAIL |

## Model, logic and flow

`model/odiram_model.sv` is a real-number SystemVerilog model of the macro with its
ports, which runs in Icarus and holds the RTL of `odiram_ctrl` and `odiram_cal`
itself. The analog blocks are its equations: each bitline charged by the selected
cell's read current (scaled by the word line's turn-on), the idle cells' leakage and,
in an armed read once the latch has decided, the keeper's current, against the
bitline's capacitance; RD falling once the read inverter's pull-down has drawn its
charge; CLK to WL, the two write phases and the access timer; VLEAK against
supply and temperature and the taps; the comparator's offset, hysteresis and
start-up, with the coarse tap's own trips. The
model bench (`scripts/model.py`) simulates the blocks at the corner through the
sign-off's netlist, writes the parameters to its run folder, runs the model's read
with the keepers held off and armed, and holds each against the transistor read of
the same corner (`model_agreement`, and the project's own `model_keepers_agreement`).
Over the five corners at 0, 27, 55 and 85 C the model's read agrees within 3.3 %
held off and 6.0 % armed (`make datasheet-plots`, core extracted); the datasheet has
the table, and the design notes the model's first forms and their errors.

The logic bench (`scripts/logic.py`) runs `tb/odiram_logic_tb.sv` around the model
on its typical parameters (`model/typical.params`, written by `make model-params`):
the search from every replica position including one below every tap, EN low at
reset and pulsed at each code, writes and reads of every word cool and hot, and
KEEP_N low only inside reads. `tb/odiram_reset_tb.sv` counts unknown outputs after
reset. The flow bench (`scripts/flow.py`) runs OpenROAD-flow-scripts' stock flow on
sky130hd for each logic block with `flow/config.mk` and its SDC (50 MHz, inputs and
the read data timed against the access edges), and times the routed block at the
slow and fast Liberty corners with a 5 % derate. The flow's own `make lvs` fails as
installed on this machine, so it is not run.

The datasheet (`doc/datasheet.rst`) gives the pins, timing, operating range, the
settle time that EN needs before RST_N (5.6 s, set by fs), the sensor levels against
the taps, the sign-off table, standby and power, the model's agreement and the core's
layout, with plots typed out by `scripts/datasheet_plots.py` from
`make datasheet-plots`.

## Results

Every row of `signoff/odiram.toml` with its limit and the worst figure at each
corner, from `signoff run signoff/odiram.toml` in `.ci/run` on a clean clone on
2026-12-26 of 9b4cad5, on this machine's eight cores with six runs at once (28
minutes for the whole of `.ci/run`, its three planted faults caught, and
`signoff/core.toml` SIGNOFF PASS with its planted fault caught). Only `comp_gain`
was missed. That run's verdict was SIGNOFF FAIL because `signoff/pending` still
listed `power_avg_wired`, which the run met; the row was then removed, and the
design and benches are unchanged since. The table is typed out by
`scripts/results_table.py` from that run's `values.csv`; its last column is the sign-off's own label for the run, or the
model, the logic bench or the flow where a row's figure comes from them. The
replica, ladder, comparator, keeper, replica bitline and sense reference are
simulated as extracted wherever a bench places them directly (read, hold, write,
cal, offset, comp, model, the calibration inside idle, and the sensor and keeper
rows); the whole-macro benches (march, power, idle) place `odiram`, which holds the
schematic of every cell. The logic in every bench is the kit's cell netlists, which
carry no junctions or wiring, except in `power_wired`, which places each kit cell of
the logic as its extracted layout with 1.5 fF of routing per sink. A row that is
missed stands in `signoff/pending` with its reason. Two rows are the project's own:
`model_keepers_agreement`, the model's read with the keepers armed against the
transistors' armed read at tt, and `power_avg_wired`, the average power at tt with
the logic wired.

| row | limit | unit | tt | ss | ff | sf | fs | status | from |
|---|---|---|---|---|---|---|---|---|---|
| store_typical | ≤ 0 |  | 0 |  |  |  |  | met | schematic |
| store | ≤ 0 |  | 0 | 0 | 0 | 0 | 0 | met | schematic |
| read_access | ≤ 3.5 | ns | 1.023 | 2.291 | 0.5406 | 1.043 | 2.061 | met | schematic |
| read_access_stretch | ≤ 2 | ns | 1.023 | 2.291 | 0.5406 | 1.043 | 2.061 | missed (stretch) | schematic |
| cal_cycles | ≤ 32 | cycles | 20 | 20 | 20 | 30 | 20 | met | schematic |
| cal_warning_after | ≤ 0 |  | 0 | 0 | 0 | 0 | 0 | met | schematic |
| cal_offset | reported | mV | -31.1 to 31.55 |  |  |  |  | reported | schematic |
| cal_threshold_error | reported | mV | -49.86 | -46.37 | -32.61 | -24.41 | -57.72 | reported | schematic |
| comp_warning | ≥ 1 |  |  |  | 1 |  |  | met | schematic |
| comp_warning_supply | ≥ 1 |  |  |  | 1 |  |  | met | schematic |
| comp_gain | ≥ 20 | % |  |  | 16.5 |  |  | missed | schematic |
| read_snm | ≥ 120 | mV | 220.9 | 185.3 | 224.5 | 277.7 | 139.1 | met | schematic |
| idle_current | ≤ 5 | uA |  |  | 4.412 |  |  | met | schematic |
| power_avg | ≤ 350 | uW | 300.9 |  |  |  |  | met | schematic |
| power_comparator_bias | ≤ 5 | uA | 3.62 |  |  |  |  | met (stretch) | schematic |
| model_agreement | ≤ 15 | % | 2.958 |  |  |  |  | met | model against transistors |
| logic_bench | ≤ 0 |  | 0 |  |  |  |  | met | logic around the model, Icarus |
| logic_reset | ≤ 0 |  | 0 |  |  |  |  | met | logic around the model, Icarus |
| flow_violations | ≤ 0 |  | 0 |  |  |  |  | met | OpenROAD flow |
| flow_slack_slow | ≥ 0 | ns | 0.4051 |  |  |  |  | met | OpenROAD flow |
| flow_slack_fast | ≥ 0 | ns | 0.2087 |  |  |  |  | met | OpenROAD flow |
| hold | ≤ 0 |  | 0 | 0 | 0 | 0 | 0 | met | schematic |
| clock_stopped_high | ≤ 0 |  | 0 | 0 | 0 | 0 | 0 | met | schematic |
| write | ≤ 0 |  |  | 0 |  | 0 | 0 | met | schematic |
| hold_mismatch | ≤ 0 |  |  |  | 0 |  | 0 | met | schematic |
| hold_sink_margin | ≥ 0 | pA |  |  | 0.4386 |  | 0.03901 | met | schematic |
| hold_reads | ≤ 0 |  | 0 | 0 | 0 | 0 | 0 | met | schematic |
| write_phase_a | ≥ 2.5 | ns | 3.805 | 5.292 | 2.914 | 2.932 | 5.794 | met | schematic |
| write_phase_b | ≥ 2.5 | ns | 4.984 | 2.885 | 6.12 | 5.562 | 2.68 | met | schematic |
| phb_after_wz | ≤ 0.2 | V | -0.01423 | 0.001306 | 0.00986 | 0.001918 | -0.00518 | met | schematic |
| access_timeout | ≥ 10 | ns | 19.26 | 26.5 | 15.21 | 14.59 | 29.54 | met | schematic |
| trip_margin | ≤ 0 |  | 0 | 0 | 0 | 0 | 0 | met | schematic |
| cal_mismatch | ≥ 1 |  |  |  | 1 |  |  | met | schematic |
| cal_mismatch_quiet | ≤ 0 |  |  |  | 0 |  |  | met | schematic |
| power_avg_wired | ≤ 350 | uW | 344.1 |  |  |  |  | met | schematic |
| keepers_on | ≤ 0 |  |  |  | 0 | 0 | 0 | met | schematic |
| keepers_one | ≤ 0 |  |  |  | 0 | 0 | 0 | met | schematic |
| sense_threshold | ≥ 0 | mV |  |  | 13.52 | 34.05 | 20.85 | met | schematic |
| vrefk_history | ≤ 10 | mV |  |  | 0.4349 |  |  | met | schematic |
| model_keepers_agreement | ≤ 15 | % | 5.411 |  |  |  |  | met | model against transistors |

### Sensor levels

VLEAK from the `vleak` bench with the replica extracted (hand runs with
`signoff sim` on 2026-12-24, at each sign-off corner and again with `--at
temp=27`, not part of the sign-off run):

| process, supply | 27 C | corner temperature |
|---|---|---|
| tt, 1.80 V | 0.407 V | 0.407 V (27 C) |
| ss, 1.62 V | 0.367 V | 0.629 V (0 C) |
| ff, 1.98 V | 0.426 V | 0.052 V (85 C) |
| sf, 1.62 V | 0.084 V | 0.012 V (85 C) |
| fs, 1.62 V | 0.378 V | 0.102 V (85 C) |

The ladder's taps sit at 0.35, 0.30, 0.25, 0.20 and 0.15 of VDD (the fine taps,
codes 0 to 4) and 0.0375 of VDD (the coarse tap, code 5). VLEAK settles slowly
because it rests on femtoamp currents: from a 10 us supply ramp at 27 C it is
within VDD/100 of its final value after 5.4 s at fs, the slowest corner (1.2 s at
tt, same runs). EN must be high for that long before RST_N rises.

### Core layout

The replica, comparator, ladder, keeper, replica bitline (`strobe`) and sense
reference (`senseref`) are drawn by `layout/draw_core.py` with
klayout.db from the sizes in their committed netlists (`make layout` writes
build/gds). Each cell but the keeper is one row of transistors under a met2
channel, with the resistor arrays and the MIM decap above it. A device with `nf` is drawn as that
many fingers in one diffusion, and with an even count the terminal that the
netlist gives the smaller junction area is the shared inner strip (MP2's VDD side
in the replica, as QB in the array cell). The comparator's input pair is split
into two fingers each, placed BAAB in one diffusion with a shorted dummy at each
end on the mirror's diode side, so the first stage's output (N1) is the single
centre strip. N1 and N2, the high-impedance nodes, take the bottom rows of the
channel with an empty row on each side, and VLEAK runs between the supply tracks.
Each ladder is one res_high_po array with a shorted dummy strip at each end, and
the replica's sixteen cells sit
in a row, every other one mirrored, with a dummy cell at each end. The bitcells
follow the ordinary logic rules. The keeper is stacked in four tiers, each a row
of devices under its own channel, so that it fits the column's 12.9 um pitch: the
input pair (each side's two fingers about its own drain strip, with a shorted dummy
at each end) with the tail, the n devices of both stages, the second stage's pfets
with the keeper pair, and the clock inverter. A net in two channels is joined by a
met3 spine. The latch's nodes carry 0.8 to 6.5 fF of the cell's wire, against 2.4
to 13.1 fF in the one-row cell it replaced (design notes, keeper drawn at the
column's pitch). The replica bitline is its four cells and four idle access devices
in a row with the detector and the strobe buffer, and the reference is its footer
with a 40-strip res_high_po array and four 35 x 35 um MIM
decaps. `signoff run signoff/core.toml` finds every cell clean in Magic DRC, matched
by netgen and extracted, and the planted layout fault fails LVS.

| cell | size (um) | area (um^2) |
|---|---|---|
| replica | 232.7 x 19.2 | 4457.8 |
| comparator | 104.6 x 18.8 | 1960.5 |
| ladder | 106.6 x 25.1 | 2680.9 |
| keeper with its latch (one column) | 11.3 x 23.0 | 260.6 |
| strobe (replica bitline) | 77.5 x 10.3 | 795.4 |
| senseref (sense reference) | 183.7 x 42.1 | 7741.5 |
| core with sixteen keepers | | 21806 |

The replica grew from 3084 um^2 with the rebalanced cell, because each dummy cell
now carries a 12 um MP2 in two 6 um fingers and a 3 um MN1, and to 4457.8 um^2 with
MN2 at 0.5/0.84.

The keeper is 11.3 um across, under the 12.9 um pitch at which the replica draws
its cells, so sixteen sit side by side under the array; drawn in one row it was
42.4 x 13.4 um. The sense reference grew from 1746.8 um^2 for its 10 pF of MIM,
about the area of the 206 x 25 um strip that the sixteen keepers take.

The core's own row is the kick on VLEAK when the comparator is enabled and the
tap moves from code 0 to 5, at 27 C. On the extracted cells it is 0.058 to 0.083
of a fine step (0.083 at sf, the CI run above), against a limit of 0.2. The sixteen MP2 gates of
the replica load VLEAK far more than the old cell's did. `signoff/odiram.toml`
simulates the six cells as extracted wherever a bench places them directly. The
whole-macro benches place `odiram`, which holds the schematic of every cell.

The cal bench at 27 C (the CI run above, every corner, no mismatch) gives these
figures with the replica, ladder and comparator extracted:

| corner | VLEAK | code kept | threshold error | cycles | warning after | largest kick |
|---|---|---|---|---|---|---|
| tt | 0.409 V | 3 | -49.9 mV | 20 | 0 | 5.4 mV |
| ss | 0.370 V | 3 | -46.4 mV | 20 | 0 | 4.7 mV |
| ff | 0.428 V | 3 | -32.6 mV | 20 | 0 | 6.1 mV |
| sf | 0.085 V | 5 | -24.4 mV | 30 | 0 | 6.7 mV |
| fs | 0.381 V | 3 | -57.7 mV | 20 | 0 | 4.7 mV |

The right code is the highest tap below VLEAK, and every corner keeps it. The
first drawn comparator kept code 4 at ss and tt, because it dropped WARN 69 ns
after the tap moved, against 12 ns on the schematic, while the search waited two
cycles. Its high-impedance nodes N1 and N2 carried 14 and 12 fF of wire. With the
placement and routing described above they carry 3.7 and 5.0 fF, and the search
now samples WARN three cycles, 60 ns, after each tap change. The release still
slows as VLEAK nears the tap (41.9 ns at 46 mV of overdrive, 62.1 ns at 23 mV and
114.2 ns at 8 mV at ss, hand-run deck of the extracted ladder and comparator), so
a die whose VLEAK lies within about 25 mV above the right tap at ss can still get
the next code; `signoff/pending` keeps that. After EN the comparator holds WARN low until
its bias is up, 240 to 382 ns over the corners with VLEAK 60 mV under the tap
(`make comp-startup`, extracted), and the search judges its first code again
only 818 ns after EN returns. The Design notes give the steps and the sizing
attempts.

With the keeper, its latch, the replica bitline and the reference drawn and
extracted, the read access comes to 1.02 ns at tt and 2.29 ns at ss (the results
table), and the comp bench gives a delay gain of 16.5 % at ff in that run
(0.451 ns with the keepers on against 0.540 ns held off). It gave 17.1 % before the
calibration's search clock was gated, when eleven more flop clock pins loaded CLK;
a hand copy of the same read deck with 11 fF added on CLK gives 0.4475 ns, 17.2 %.
The comp bench at sf and fs gave 12.3 % and 27.3 % (`make comp-skew`, extracted),
on the circuit before that gate, and was not run again. At ff the fire comes 181 ps
after WL's 50% point, with a stored 0's bitline at 0.325 V, a stored 1's at 0.182 V
and VREFK at 0.305 V, and the keeper's gate falls through half 170 ps after the
fire.

These gains are the comp bench's, whose stand-ins for the row decoder raise the
replica row together with the read's WL, with KEEP_N falling about 0.2 ns before the
precharge lets go. In the macro the row decoder raises the replica row only once
KEEP_N is down, and the keepers save far less: 5.3 to 7.4 % at ff in hand copies of
the idle bench's armed read (datasheet, read access). In the idle bench's armed read
at ff (CI, whole macro with the keeper as its schematic and the logic as the kit's
cell netlists, which carry no junctions or wiring) the fire comes 168 ps after WL0
and KEEP_N falls 110 ps before the precharge lets go. In the hand copies with that
keeper a stored 0's bitline is still under VREFK at the fire, so no keeper turns on;
with the drawn keeper, KEEP_N falls 55 ps after the release, the fire comes about
0.5 ns after WL0, and the latch decides after RD0 has fallen.

On the comp bench itself the tiered latch decides in 151 ps in an isolated deck
against 266 ps for the one-row cell, but the `sense_threshold` row puts its threshold
near 0.32 V at ff, so a stored 0 is only a few millivolts over it at the fire and the
latch decides late. `comp_gain` stays in `signoff/pending` with its recorded attempts
(design notes, keepers' gain on the compact drawing; keepers late in the macro's own
read).

![core layout](doc/core_layout.png)

### Simulation time

Time of each bench's runs in the clean-clone CI run of the results table, of 9b4cad5
(28 minutes), each ngspice run on one thread and six runs at a time, as
`scripts/bench_times.py` prints it in `.ci/run` (flow, model and logic are the
OpenROAD flow, the model bench and the logic bench):

| bench | runs | minutes, all runs | longest run, minutes |
|---|---|---|---|
| march | 5 | 55.6 | 11.97 |
| power_wired | 1 | 9.3 | 9.33 |
| keepers_one | 90 | 8.3 | 0.15 |
| idle | 1 | 6.9 | 6.92 |
| cal | 5 | 6.0 | 1.35 |
| comp | 3 | 5.7 | 1.99 |
| power | 1 | 4.9 | 4.87 |
| hold_reads | 5 | 3.4 | 0.71 |
| cal_mismatch | 30 | 3.3 | 0.13 |
| write | 90 | 2.9 | 0.05 |
| hold | 5 | 2.8 | 0.68 |
| flow | 1 | 2.7 | 2.69 |
| rowdec | 5 | 2.4 | 0.58 |
| keepers_on | 3 | 1.7 | 0.59 |
| model | 1 | 1.1 | 1.13 |
| hold_mismatch | 60 | 0.8 | 0.02 |
| offset | 30 | 0.7 | 0.03 |
| read | 5 | 0.7 | 0.15 |
| trip_margin | 5 | 0.6 | 0.13 |
| snm | 150 | 0.6 | 0.01 |
| logic | 1 | 0.2 | 0.24 |
| vrefk | 1 | 0.2 | 0.22 |
| all | 498 | 121.1 | |

CI's child processes (build, tests and both sign-offs) used 126.6 CPU minutes in that
run (123.3 user and 3.3 system, bash `times` at the end of `.ci/run`) against a budget
of 100, so the budget is not met; `signoff/pending` keeps that. The `power_wired`
bench took 9.3 of those minutes against 4.9 for the power bench, as it runs 880 ns to
wait out the search against 360 ns, with the logic's extracted cells. The two runs
before it, of 26c0d79 and eacd8d2, nearly the same benches with the older write
driver and row decoder, used 174.7 and 200.7 (the march at 72.1 and 92.6 minutes
against 55.6 here), and earlier runs 107.9 to 187.8 for nearly the same benches: this
machine's speed moves CI's CPU time by up to two thirds between runs of the same
benches. The trims (design notes, the sign-off's CPU by bench: wider step ceilings and KLU where every figure held, runs
that end with their measurement, and the search state taken once the search has
ended) brought the benches other than the march from 60.0 CPU minutes to 47.7 to
50.3 in the runs of that time. Each kit MOSFET is a subcircuit that carries its own copy
of its 40 to 48 binned model cards, and in a timing test the same devices on one
shared copy of the cards took half the analysis time (design notes, kit devices
carry their model bins); the sign-off loads the kit's own library, so that half
stays. For the same reason a whole-macro run holds about 3 GB, and `.ci/run` runs
no more jobs at once than the memory holds at 3.5 GB each; six runs side by side
cost no more CPU each than one alone (hand runs of a march window). The march runs
on the trapezoidal rule under KLU with a 2 ns step ceiling; the design notes give
the trials.

## Running it

Odiram needs the `signoff` command of this machine, the sign-off tool that judges
what the project builds. Only a run whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`,
which lists what is not met or not built yet.

It also needs ngspice, Yosys (with read_slang), Icarus Verilog, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME` and KLayout (for the flow bench), GNU make,
Python 3 with pip, and the SKY130 PDK under `$PDK_ROOT`. On a fresh machine of this kind,
from the project's root:

```
make march       # builds everything and runs the march at tt, printing its figures
make test        # builds everything and runs the pytest and Icarus tests
```

`make comp-skew` runs the comp bench at sf and fs, the two skewed hot corners, for
the keepers' gain there; it is not part of CI. Sign-off also runs each corner at the
supplies of the `comp_warning_supply` row, so it gives the warning and the gain at
1.8 V as well (the warning high at both corners, and 16.0 % at sf and 30.3 % at fs
in its last run).

`make datasheet-plots` runs the model bench at every corner and 0, 27, 55 and 85 C,
the butterfly at fs and the model's calibration sweep, and draws the datasheet's
plots into `doc/` (about 30 CPU minutes). `make model-params` rewrites the model's
typical parameters for the logic bench, and `make logic-bench` runs that bench and
the reset test alone.

`make crossings` runs each block's shortest bench once at the crossings of the
supply, temperature and passive ranges that the sign-off corners leave out. It is
not part of CI, and its results and failures are kept in the Crossings document.

`bash .ci/run` is what CI runs: it installs what it needs, builds from source, runs
`make test`, runs `signoff run` on every configuration in `signoff/`, and prints
`signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file; `gen_*.py` type out the regular ones (array, replica, ladder, rowdec, top level) |
| `rtl/`, `tb/` | `odiram_ctrl` and `odiram_cal` in SystemVerilog, and their Icarus testbenches, the logic bench and the reset test |
| `model/` | the real-number model and its typical parameters |
| `flow/` | the OpenROAD flow's configuration and the logic blocks' timing constraints |
| `benches/` | ngspice decks, one for each bench that sign-off runs |
| `scripts/` | measurement and netlist scripts in Python, with tests in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits and corners, and the pending list |
| `doc/` | the datasheet and its plots, the design review table, the design notes and the crossings |
