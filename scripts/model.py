"""Model bench: block runs at one corner set the real-number model's parameters, and the
model's read is held against the transistor read of the same corner.

The blocks are simulated through $SIGNOFF_HEADER and $SIGNOFF_NETLIST: the cell's read
and idle currents, the word line's turn-on, the bitline's capacitance, RD's charge on
three bitline ramps, the keeper's current and its latch's timing (benches/model_blocks.sp),
the read inverter's static transfer and output current (benches/model_inverter.sp), CLK to
WL and the write phases (the row decoder bench), VLEAK at 1.62, 1.8 and 1.98 V and at 27,
55 and 85 C (and the run's own supply and temperature) with the ladder's taps, and the
comparator's offset and hysteresis at tap 2 and at the coarse tap (the offset bench, and a
copy of it on tap 5). The parameters go to model.params in the run folder, Icarus runs the
model's read bench on them with the keepers held off and armed, and each read is held
against the transistors' read of the same corner: the read bench, and the read bench with
the keepers armed through a stand-in for the control gate.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from scripts.comp import READ_DECK, arm_columns, body, read_deck, replica_strobe, step_limit
from scripts.logic import MODEL_AND_LOGIC, run_bench
from scripts.ngspice_run import simulate, value

ROOT = Path(__file__).resolve().parent.parent
BLOCKS_DECK = ROOT / "benches" / "model_blocks.sp"
INVERTER_DECK = ROOT / "benches" / "model_inverter.sp"
ROWDEC_DECK = ROOT / "benches" / "rowdec.sp"
OFFSET_DECK = ROOT / "benches" / "offset.sp"
READ_BENCH = ROOT / "tb" / "odiram_model_read_tb.sv"

# the forced bitlines' ramps in benches/model_blocks.sp, in seconds
RAMP = (2e-9, 12e-9, 22e-9)
KEEPER_RAMP = (5e-9, 15e-9, 25e-9)
STORED_ONE_TOP = 0.4
# the word line's edge, from its 50% point, and the time by which the cell's current has settled
EDGE = np.round(np.arange(-0.4, 1.0 + 1e-9, 0.01), 3)
SETTLED = 1.95e-9
GRID_POINTS = 91
# the sensor's table: the specification's supply range with its nominal, and the temperatures
# between which the model interpolates
SENSOR_SUPPLIES = (1.62, 1.8, 1.98)
SENSOR_TEMPS = (27.0, 55.0, 85.0)
FINE_TAP, COARSE_TAP = 2, 5
COLUMNS = ["time", "blc", "rdc", "i_s0", "bls1", "i_s1", "i_i1", "i_i0", "i_c", "blk1", "i_k1", "i_k0",
           "blt1", "rdt1", "blt2", "rdt2", "blt3", "rdt3"]


def read_table(path, columns=COLUMNS):
    """The block run's wrdata file as named columns; a short or garbled file raises."""
    lines = Path(path).read_text().split("\n")
    rows = []
    for line in lines[1:]:
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(columns):
            raise ValueError(f"{path}: a row has {len(fields)} fields, not {len(columns)}")
        rows.append([float(field) for field in fields])
    if len(rows) < 100:
        raise ValueError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(columns)}


def ramp_branches(time, current, start, top, end, level_top, grid):
    """Static current and capacitance of a node forced up and down a triangle of slope s.

    The source's current i (into its + terminal, as ngspice gives it) is I_node - C s on
    the rising branch and I_node + C s on the falling one, I_node being the current that
    the node's devices give it. At each level I_node = (i_up + i_down) / 2 and
    C = (i_down - i_up) / (2 s).
    """
    slope = level_top / (top - start)
    up = (time >= start) & (time <= top)
    down = (time >= top) & (time <= end)
    if up.sum() < 10 or down.sum() < 10:
        raise ValueError("the ramp has too few points")
    level_up = (time[up] - start) * slope
    level_down = level_top - (time[down] - top) * slope
    i_up = np.interp(grid, level_up, current[up])
    i_down = np.interp(grid, level_down[::-1], current[down][::-1])
    static, capacitance = (i_up + i_down) / 2, (i_down - i_up) / (2 * slope)
    # At the two ends the ramp turns, and the node's current there mixes both branches,
    # so each end is taken on from its two neighbours.
    for table in (static, capacitance):
        table[0] = 2 * table[1] - table[2]
        table[-1] = 2 * table[-2] - table[-3]
    return static, capacitance


def crossing(time, signal, level, rising, after=0.0):
    """First time after 'after' at which the signal crosses level in the given sense."""
    above = signal > level
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        if (rising and above[index] and not above[index - 1]) or (not rising and above[index - 1] and not above[index]):
            t0, t1 = time[index - 1], time[index]
            s0, s1 = signal[index - 1], signal[index]
            return t0 + (level - s0) / (s1 - s0) * (t1 - t0)
    raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")


def read_inverter(path):
    """The inverter's sweep: BL, RD, and the current that it draws out of RD held at half the
    supply (ngspice gives the source's current into its + terminal, the pull-up's)."""
    lines = Path(path).read_text().split("\n")
    rows = [[float(field) for field in line.split()] for line in lines[1:] if line.strip()]
    if len(rows) < 50 or any(len(row) != 3 for row in rows):
        raise ValueError(f"{path}: not a sweep of BL, RD and the held RD's current")
    data = np.array(rows)
    return data[:, 0], data[:, 1], -data[:, 2]


def static_trip(bl, rd, half):
    """BL at which the static transfer passes half the supply, falling."""
    below = np.nonzero(rd < half)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("the inverter's output never falls through half the supply")
    k = below[0]
    return bl[k - 1] + (half - rd[k - 1]) / (rd[k] - rd[k - 1]) * (bl[k] - bl[k - 1])


def rd_charge(time, bl, pull_bl, pull, t_end):
    """Charge that the inverter draws out of RD up to t_end while BL follows its path, only
    where it pulls down: the integral of max(0, I_inv(BL(t))) dt."""
    grid = np.arange(time[0], t_end, 1e-12)
    current = np.clip(np.interp(np.interp(grid, time, bl), pull_bl, pull), 0.0, None)
    return np.trapezoid(current, grid)


def inverter_capacitance(data, sweep, trip, half):
    """RD's charge-equivalent capacitance on each BL ramp: the charge drawn by the time RD
    passes half the supply, over half the supply; with BL's slope at the static trip."""
    bl_sweep, _, pull = sweep
    slopes, capacitances = [], []
    time = data["time"]
    for bl, rd in (("blt1", "rdt1"), ("blt2", "rdt2"), ("blt3", "rdt3")):
        t_rd = crossing(time, data[rd], half, rising=False)
        moving = (data[bl] > 0.5 * trip) & (data[bl] < 1.5 * trip)
        slopes.append(np.polyfit(time[moving], data[bl][moving], 1)[0] * 1e-9)
        capacitances.append(rd_charge(time, data[bl], bl_sweep, pull, t_rd) / half)
    order = np.argsort(slopes)
    return [slopes[k] for k in order], [capacitances[k] for k in order]


def block_parameters(data, sweep, vdd):
    """The model's read tables and inverter figures from the block runs."""
    time = data["time"]
    grid = np.linspace(0.0, vdd, GRID_POINTS)
    ua, ff = 1e6, 1e15
    sel0, _ = ramp_branches(time, data["i_s0"], *RAMP, vdd, grid)
    one_grid = grid[grid <= STORED_ONE_TOP + 1e-9]
    sel1, _ = ramp_branches(time, data["i_s1"], *RAMP, STORED_ONE_TOP, one_grid)
    sel1 = np.concatenate([sel1, np.full(len(grid) - len(one_grid), sel1[-1])])
    idle1, _ = ramp_branches(time, data["i_i1"], *RAMP, vdd, grid)
    idle0, _ = ramp_branches(time, data["i_i0"], *RAMP, vdd, grid)
    _, c_bl = ramp_branches(time, data["i_c"], *RAMP, vdd, grid)
    kept, _ = ramp_branches(time, data["i_k1"], *KEEPER_RAMP, vdd, grid)
    held, _ = ramp_branches(time, data["i_k0"], *KEEPER_RAMP, vdd, grid)
    trip = static_trip(sweep[0], sweep[1], vdd / 2)
    slopes, capacitances = inverter_capacitance(data, sweep, trip, vdd / 2)
    return {
        "v_grid": grid,
        "c_bl_ff": c_bl * ff,
        "i_sel0_ua": sel0 * ua,
        "i_sel1_ua": sel1 * ua,
        "i_idle1_ua": idle1 * ua,
        "i_idle0_ua": idle0 * ua,
        "i_keep_ua": (kept - held) * ua,
        "i_inv_ua": np.interp(grid, sweep[0], sweep[2]) * ua,
        "v_trip": trip,
        "inv_slope_v_per_ns": slopes,
        "c_rd_ff": np.array(capacitances) * ff,
    }


def word_line_edge(data, t_wl):
    """The selected cell's current into its bitline, held at VSS, through the word line's
    edge, as a share of its settled value, at EDGE ns from the word line's 50% point."""
    time = data["time"]
    if t_wl + EDGE[-1] * 1e-9 >= min(SETTLED, RAMP[0]):
        raise ValueError("the word line's edge runs into the bitline ramp")
    settled = np.interp(SETTLED, time, data["i_s0"])
    if settled <= 0:
        raise ValueError("the selected cell gives no read current")
    return np.interp(t_wl + EDGE * 1e-9, time, data["i_s0"]) / settled


def write_params(params, path):
    """One 'name count values' line for each parameter, in the model's format."""
    lines = []
    for name, values in params.items():
        values = np.atleast_1d(np.asarray(values, dtype=float))
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{name} holds a value that is not finite")
        lines.append(f"{name} {len(values)} " + " ".join(f"{x:.9g}" for x in values))
    Path(path).write_text("\n".join(lines) + "\n")


def error_pct(model, transistors):
    """The model's read access against the transistors', in percent of the latter."""
    if model <= 0 or transistors <= 0:
        raise ValueError("a read access must be positive")
    return 100.0 * abs(model - transistors) / transistors


def deck(title, header, netlist, text, temp=None):
    temp_line = f".temp {temp}\n" if temp is not None else ""
    return f"* {title}\n.include {header}\n.include {netlist}\n{temp_line}{text}\n.end\n"


# the end of write phase B after the write strobe falls, which the row decoder bench measures
# but does not print
ROWDEC_EXTRA = """let t_b_end = 1e9 * (min(wr_down, phb_down) - acc_end_wr)
echo "t_b_end_ns = $&t_b_end"
"""


def sensor_text(supplies, tap_supply):
    """A replica at each supply, and the six taps at one of them, each tap selected through
    kit ties, solved as one operating point. Prints vleak_v_K for supply K and tapN_v."""
    lines = []
    for index, supply in enumerate(supplies):
        lines += [f"VDD{index} VDD{index} 0 {supply:g}", f"XREP{index} VLEAK{index} VDD{index} 0 replica",
                  f".nodeset V(VLEAK{index})={supply:g}"]
    tie = f"VDD{supplies.index(tap_supply)}"
    lines.append(f"XTIE 0 0 {tie} {tie} HI LO sky130_fd_sc_hd__conb_1")
    for code in range(6):
        selects = " ".join("HI" if bit == code else "LO" for bit in range(6))
        lines.append(f"XLAD{code} {selects} HI VREF{code} {tie} 0 ladder")
    lines += ["* VLEAK rests on femtoamp currents, far below the default gmin of 1 pS",
              ".option gmin=1e-15", ".control", "set num_threads=1", "op"]
    for index in range(len(supplies)):
        lines += [f"let vleak{index} = v(vleak{index})", f'echo "vleak_v_{index} = $&vleak{index}"']
    for code in range(6):
        lines += [f"let tap{code} = v(vref{code})", f'echo "tap{code}_v = $&tap{code}"']
    lines += [".endc"]
    return "\n".join(lines)


def sensor_table(levels):
    """The model's sensor parameters from VLEAK by (temperature, supply): the supplies, the
    temperatures and the levels, temperature by temperature. Every pair must be there and
    VLEAK above VSS."""
    temps = sorted({temp for temp, _ in levels})
    supplies = sorted({supply for _, supply in levels})
    if len(temps) < 2 or len(supplies) < 2:
        raise ValueError("the sensor needs two supplies and two temperatures at least")
    table = []
    for temp in temps:
        for supply in supplies:
            if (temp, supply) not in levels:
                raise ValueError(f"no VLEAK at {supply:g} V and {temp:g} C")
            if not levels[(temp, supply)] > 0:
                raise ValueError(f"VLEAK is {levels[(temp, supply)]:g} V at {supply:g} V and {temp:g} C")
            table.append(levels[(temp, supply)])
    return {"sensor_supply_v": supplies, "sensor_temp_c": temps, "vleak_table_v": table}


def ladder_line(lines):
    """Index and fields of the deck's one ladder, whose six selects must pick one tap."""
    found = [index for index, line in enumerate(lines) if line.split()[:1] == ["XLAD"]]
    if len(found) != 1:
        raise ValueError(f"the deck has {len(found)} ladders, not one")
    fields = lines[found[0]].split()
    if len(fields) < 8 or sorted(fields[1:7]) != ["HI"] + ["LO"] * 5:
        raise ValueError(f"the ladder's selects do not pick one tap: {lines[found[0]]}")
    return found[0], fields


def selected_tap(text):
    """The tap code that the offset deck selects."""
    _, fields = ladder_line(text.split("\n"))
    return fields[1:7].index("HI")


def tap_deck(text, code, fraction):
    """The offset deck with tap 'code' selected and VLEAK's ramp centred on that fraction of
    VDD, in place of the tap that the deck names."""
    lines = text.split("\n")
    index, fields = ladder_line(lines)
    fields[1:7] = ["HI" if bit == code else "LO" for bit in range(6)]
    lines[index] = " ".join(fields)
    ramps = [index for index, line in enumerate(lines) if line.startswith("VLEAK VLEAK 0 PWL(")]
    if len(ramps) != 1:
        raise ValueError(f"the deck has {len(ramps)} VLEAK ramps, not one")
    centre = re.compile(r"\{(\d*\.?\d+)\*vdd ([-+]) (\d*\.?\d+)\}")
    ramp = lines[ramps[0]]
    ends = centre.findall(ramp)
    if {sign for _, sign, _ in ends} != {"-", "+"} or len({middle for middle, _, _ in ends}) != 1:
        raise ValueError(f"the VLEAK ramp is not centred on one fraction of VDD: {ramp}")
    lines[ramps[0]] = centre.sub(lambda found: f"{{{fraction:.6g}*vdd {found[2]} {found[3]}}}", ramp)
    return "\n".join(lines)


def armed_read_deck(header, netlist):
    """The read bench with the keepers armed: KEEP_N falls 0.2 ns ahead of the precharge's
    release, as the control gate and the row decoder order them, and the replica row, raised
    with row 0, fires the sense latches through the strobe, which also drives 14 more keepers."""
    text = arm_columns(step_limit(body(READ_DECK)))
    armed = [
        "* the keepers armed through a stand-in for the control gate",
        "VKN KN_SRC 0 PWL(0 {vdd} 1.9n {vdd} 2n 0 12n 0 12.1n {vdd})",
        "XBKN KN_SRC 0 0 VDD VDD KEEP_N sky130_fd_sc_hd__buf_4",
        *replica_strobe(),
    ]
    text = text.replace(".control", "\n".join(armed) + "\n.control", 1)
    return deck("read with the keepers armed", header, netlist, text)


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")

    blocks = simulate(deck("model blocks", header, netlist, body(BLOCKS_DECK)), folder / "blocks.sp")
    params = {"vdd_v": vdd}
    simulate(deck("model inverter", header, netlist, body(INVERTER_DECK)), folder / "inverter.sp")
    tables = read_table(folder / "blocks.txt")
    params.update(block_parameters(tables, read_inverter(folder / "inverter.txt"), vdd))
    t_wl = value(blocks, "t_wl_ns")
    params["wl_edge_ns"] = EDGE
    params["wl_on"] = word_line_edge(tables, t_wl)
    params["t_fire_ns"] = (value(blocks, "t_fire_s") - t_wl) * 1e9
    params["t_kg_ns"] = (value(blocks, "t_kg_s") - t_wl) * 1e9
    params["v_sense"] = value(blocks, "vref_v")

    rowdec_text = body(ROWDEC_DECK).replace(".endc", ROWDEC_EXTRA + ".endc", 1)
    rowdec = simulate(deck("row decoder", header, netlist, rowdec_text), folder / "rowdec.sp")
    for name in ("t_clk_wl_ns", "t_phase_a_ns", "t_b_end_ns", "t_pre_after_ns", "t_timeout_ns"):
        params[name] = value(rowdec, name)

    # VLEAK over the supply range and 27 to 85 C for the model, with the run's own supply and
    # temperature, the latter also for the datasheet; the taps at 27 C and the run's supply
    run_temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    supplies = sorted({*SENSOR_SUPPLIES, vdd})
    vleak_at = {}
    for temp in sorted({*SENSOR_TEMPS, run_temp}):
        sensor = simulate(deck(f"replica at each supply and taps at {temp:g} C", header, netlist,
                               sensor_text(supplies, vdd), f"{temp:g}"), folder / f"sensor{temp:g}.sp")
        for index, supply in enumerate(supplies):
            vleak_at[(temp, supply)] = value(sensor, f"vleak_v_{index}")
        if temp == 27.0:
            params["tap_v"] = [value(sensor, f"tap{code}_v") for code in range(6)]
    params.update(sensor_table(vleak_at))

    # the comparator's trips at a fine tap and at the coarse tap, code 5's own
    fine_text = body(OFFSET_DECK)
    if selected_tap(fine_text) != FINE_TAP:
        raise ValueError(f"the offset bench no longer selects tap {FINE_TAP}")
    coarse_text = tap_deck(fine_text, COARSE_TAP, params["tap_v"][COARSE_TAP] / vdd)
    if selected_tap(coarse_text) != COARSE_TAP:
        raise ValueError(f"the coarse offset deck does not select tap {COARSE_TAP}")
    trips = {}
    for label, title, text in (("", "comparator offset at tap 2", fine_text),
                               ("_coarse", "comparator offset at the coarse tap", coarse_text)):
        offset = simulate(deck(title, header, netlist, text), folder / f"offset{label}.sp")
        trips[label] = value(offset, "vos_mv"), value(offset, "hysteresis_mv")
        params[f"cmp_offset{label}_v"] = trips[label][0] / 1000
        params[f"cmp_hysteresis{label}_v"] = trips[label][1] / 1000

    write_params(params, folder / "model.params")
    model = run_bench(READ_BENCH, MODEL_AND_LOGIC, folder / "model.params", folder)
    # the plain read's waveform is kept in the run folder for the datasheet's plot
    plain = read_deck(header, netlist, False)
    if plain.count("\nrun\n") != 1:
        raise ValueError("the read bench no longer has one run line")
    plain = plain.replace("\nrun\n", "\nrun\nwrdata read_wave.txt v(wl0) v(bl0) v(rd0)\n", 1)
    transistors = simulate(plain, folder / "read.sp")
    armed = simulate(armed_read_deck(header, netlist), folder / "read_armed.sp")
    for name in ("model", "model_armed"):
        if value(model, f"{name}_dout_word") != 2 or value(model, f"{name}_stored_one_tripped") != 0:
            raise ValueError(f"the model read the wrong word ({name})")

    print(f"c_bl_at_trip_ff = {np.interp(params['v_trip'], params['v_grid'], params['c_bl_ff']):.6g}")
    print(f"i_read_at_trip_ua = {np.interp(params['v_trip'], params['v_grid'], params['i_sel0_ua']):.6g}")
    print(f"v_trip = {params['v_trip']:.6g}")
    print(f"t_clk_wl_ns = {params['t_clk_wl_ns']:.6g}")
    print(f"vleak_27_v = {vleak_at[(27.0, vdd)]:.6g}")
    print(f"vleak_85_v = {vleak_at[(85.0, vdd)]:.6g}")
    print(f"vleak_v = {vleak_at[(run_temp, vdd)]:.6g}")
    for (temp, supply), level in sorted(vleak_at.items()):
        name = f"vleak_{temp:g}c_{supply:.2f}v".replace(".", "p").replace("-", "m")
        print(f"{name} = {level:.6g}")
    for label, (offset_mv, hysteresis_mv) in trips.items():
        print(f"cmp_offset{label}_mv = {offset_mv:.6g}")
        print(f"cmp_hysteresis{label}_mv = {hysteresis_mv:.6g}")
    print(f"keeper_current_at_trip_ua = {np.interp(params['v_trip'], params['v_grid'], params['i_keep_ua']):.6g}")
    # a stored 1 that the armed transistors lose is the keepers rows' to judge; printed here
    print(f"keepers_stored_one_held = {int(value(armed, 'rd_one_min_v') > vdd / 2)}")
    pairs = (("", "model_access_ns", transistors), ("keepers_", "model_armed_access_ns", armed))
    for prefix, model_name, deck_log in pairs:
        model_access, transistor_access = value(model, model_name), value(deck_log, "t_access_ns")
        error = error_pct(model_access, transistor_access)
        print(f"{prefix}model_access_ns = {model_access:.6g}")
        print(f"{prefix}transistor_access_ns = {transistor_access:.6g}")
        print(f"{prefix}read_error_pct = {error:.6g}")
        print(f"model: {prefix or 'plain '}read access error {error:.2f} % at {corner or 'this corner'}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, ValueError, RuntimeError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
