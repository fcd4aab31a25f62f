# Odiram

Odiram is a 16-word by 16-bit SRAM macro for SKY130 at 1.8 V, the packet buffer
of a low-power radio's baseband. Each word is one row of single-ended 5T loadless
cells, so every access reads or writes a whole row. A replica of sixteen dummy
cells tracks the leakage of a stored 0, a comparator checks it against one tap of
a six-tap res_high_po ladder, and when the die runs hot and leaky the warning turns
on PMOS keepers on the bitlines. The tap is chosen at power-up by a small search in
SystemVerilog. Every circuit is hand-written SPICE simulated in ngspice, and the
logic is synthesised to sky130_fd_sc_hd and simulated as the kit's transistors, so
the whole macro runs on transistors.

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
   +-----+------+          | BL[15:0]   |                                 | replica |
         +--------->+------v------------v--+                              | 16 cells|
                    |  array 16 x 16 bitcell |                            +---------+
                    +------+----------------+
                           | BL[15:0]
                    +------v---------------------------+
                    | column x16: precharge to VSS,    |
                    | read inverter, keeper with sense |
                    +------+---------------------------+
                           | rd[15:0] -> output register in odiram_ctrl -> DOUT[15:0]
```

## Results

RESULTS_TABLE

## Running it

Odiram needs the `signoff` command of this machine, the sign-off tool that judges
what the project builds. Only a run whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`,
which lists what is not met or not built yet.

It also needs ngspice, Yosys (with read_slang), Icarus Verilog, GNU make, Python 3
with pip, and the SKY130 PDK under `$PDK_ROOT`. On a fresh machine of this kind,
from the project's root:

```
make march       # builds everything and runs the march at tt, printing its figures
make test        # builds everything and runs the pytest and Icarus tests
```

`bash .ci/run` is what CI runs: it installs what it needs, builds from source, runs
`make test`, runs `signoff run` on every configuration in `signoff/`, and prints
`signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file; `gen_*.py` type out the regular ones (array, replica, ladder, rowdec, top level) |
| `rtl/`, `tb/` | `odiram_ctrl` and `odiram_cal` in SystemVerilog, and their Icarus testbenches |
| `benches/` | ngspice decks, one for each bench that sign-off runs |
| `scripts/` | measurement and netlist scripts in Python, with tests in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits and corners, and the pending list |
| `doc/` | the design review table and the design notes |
