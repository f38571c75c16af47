from concurrent.futures import ProcessPoolExecutor
from multiprocessing import get_context
from pathlib import Path

from accord.simulator import NgSpice, SimulationError

ROOT = Path(__file__).resolve().parent.parent

RC_DECK = [
    "* rc step",
    "vin in 0 pwl(0 0 1n 0 1.001n 1)",
    "r1 in out 1k",
    "c1 out 0 1p",
    ".end",
]


def isolated(function, *arguments):
    """Run a job in its own process, because libngspice holds one circuit per process."""
    with ProcessPoolExecutor(max_workers=1, mp_context=get_context("spawn")) as pool:
        return pool.submit(function, *arguments).result()


def failure_text(deck, commands):
    spice = NgSpice(label="probe")
    try:
        spice.load(deck)
        for command in commands:
            spice.command(command)
    except SimulationError as error:
        return str(error)
    return None


def rc_measure(specification):
    spice = NgSpice(label="rc")
    spice.load(RC_DECK)
    spice.command("tran 10p 6n")
    try:
        return ("value", spice.measure("delay", specification))
    except SimulationError as error:
        return ("error", str(error))


def load_count(times):
    spice = NgSpice(label="count")
    for _ in range(times):
        spice.load(RC_DECK)
    try:
        NgSpice(label="second")
    except SimulationError as error:
        return spice.model_loads, str(error)
    return spice.model_loads, None


def characterise_cell(build, library, corner, cell):
    from accord.characterise import _worker

    return _worker(build, library, corner, cell)


def loaded_deck(library, corner_name, cell_name):
    """A cell deck on the kit netlist, with the thresholds of the kit's own header."""
    from accord import catalogue, kits, measure
    from accord.deck import CellDeck, kit_source

    corner = kits.corner(corner_name)
    cell = catalogue.load(library, corner_name, cell_name)
    spice = NgSpice(label=cell.full_name)
    source = kit_source(kits.models_path(), corner.section, corner.temp, cell.subckt.text)
    deck = CellDeck(spice, cell.full_name, corner.name, source, cell.subckt, cell.inputs, cell.output, corner.vdd)
    return cell, deck, measure.Thresholds.from_header(kits.read_header(cell.library, corner.name))


def rings_from_guesses(library, corner_name, cell_name, fanout, factors):
    """One arc's ring from a first run, then again from guesses that many times its period."""
    from accord import benches

    cell, deck, thresholds = loaded_deck(library, corner_name, cell_name)
    arc = cell.arcs[0]
    first = benches.ring(deck, arc, fanout, 500e-12, thresholds)
    return first, {factor: benches.ring(deck, arc, fanout, factor * first["period"], thresholds) for factor in factors}


def chain_beside_ring(library, corner_name, cell_name, pin):
    """One arc's fanout-3 ring and its stage chain driven at the ring's period."""
    from accord import benches

    cell, deck, thresholds = loaded_deck(library, corner_name, cell_name)
    arc = next(arc for arc in cell.arcs if arc.pin == pin)
    ring = benches.ring(deck, arc, 3, 600e-12, thresholds)
    return ring, benches.stage_chain(deck, arc, ring["period"], thresholds)


def bank_against_instances(library, corner_name, cell_name, count):
    """Delays of two drivers on one ramp, one loaded by count separate cells and one by a bank of count."""
    from accord import catalogue, kits, measure
    from accord.deck import BANK_SUFFIX, bank_subckt, innermost_device

    corner = kits.corner(corner_name)
    cell = catalogue.load(library, corner_name, cell_name)
    arc = cell.arcs[0]
    side = dict(arc.when)
    vdd = corner.vdd

    def nodes(pin_net, output):
        wired = []
        for port in cell.subckt.ports:
            if port == arc.pin:
                wired.append(pin_net)
            elif port in side:
                wired.append("high" if side[port] else "0")
            elif port == cell.output:
                wired.append(output)
            elif port in ("VPWR", "VPB"):
                wired.append("high")
            else:
                wired.append("0")
        return " ".join(wired)

    lines = [f"* {count} loads against a bank of {count}: {cell.full_name}",
             f".lib {kits.models_path()} {corner.section}", f".temp {corner.temp}",
             ".options method=gear reltol=1e-4 gmin=1e-15", cell.subckt.text, bank_subckt(cell.subckt),
             f"vhigh high 0 {vdd}",
             f"vin in 0 pwl(0 0 100p 0 150p {vdd} 1100p {vdd} 1150p 0)",
             f"xa {nodes('in', 'ya')} {cell.full_name}", f"xb {nodes('in', 'yb')} {cell.full_name}",
             f"xbank {nodes('yb', 'ob')} {cell.full_name}{BANK_SUFFIX}"]
    lines += [f"xload{index} {nodes('ya', f'o{index}')} {cell.full_name}" for index in range(count)]
    lines.append(".end")

    spice = NgSpice(label=cell.full_name)
    spice.load("\n".join(lines).splitlines())
    # ngspice reads 0 for every multiplier until an analysis has set the devices up
    spice.command("op")
    for device in cell.subckt.devices:
        name = innermost_device("bank", device)
        printed = next(line for line in spice.command(f"print @{name}[m]") if "=" in line)
        spice.command(f"alter @{name}[m] = {count * float(printed.split('=')[1]):.12g}")
    spice.command("tran 0.5p 2100p 0 0.5p")
    time = spice.vector("time")
    vin = spice.vector("in")
    thresholds = measure.Thresholds.from_header(kits.read_header(cell.library, corner.name))
    result = {}
    for driver in ("ya", "yb"):
        output = spice.vector(driver)
        for edge in ("rise", "fall"):
            result[(driver, edge)] = float(measure.edge_delays(time, vin, output, vdd, thresholds, edge,
                                                               arc.sense)[0])
    return result


def tight_ring(library, corner_name, cell_name, pin, fanout, guess):
    """One ring with the product's settings and again with gear, a step of P/1600 and reltol 1e-5."""
    from accord import benches

    cell, deck, thresholds = loaded_deck(library, corner_name, cell_name)
    arc = next(arc for arc in cell.arcs if arc.pin == pin)
    ring = benches.ring(deck, arc, fanout, guess, thresholds)
    deck.spice.command("option reltol=1e-5")
    tight = benches.ring(deck, arc, fanout, ring["period"], thresholds, start_periods=benches.start_allowance(ring),
                         method="gear", steps_per_period=1600)
    return ring, tight


def elr_on_ring_and_bank(library, corner_name, cell_name):
    """Output currents of the first arc's pull-down and pull-up on a ring instance and on a bank at one cell."""
    from accord import benches
    from accord.deck import bank_instance, ring_instance

    cell, deck, _ = loaded_deck(library, corner_name, cell_name)
    arc = cell.arcs[0]
    deck.idle()
    pairs = [(ring_instance(stage), bank_instance(stage), edge) for stage, edge in enumerate(benches.EDGES)]
    for ring, bank, edge in pairs:
        for index in (ring, bank):
            deck.set_side(index, arc.when)
            deck.connect(index, arc.pin, benches.held_level(arc, edge))
            deck.sweep(index, True)
    deck.spice.command(f"dc vsweep 0 {deck.vdd:g} {benches.SWEEP_STEP:g}")
    return {edge: (deck.spice.vector(f"vw{ring}#branch").tolist(), deck.spice.vector(f"vw{bank}#branch").tolist())
            for ring, bank, edge in pairs}


def buffer_stage_by_ramp(library, corner_name, fanout, slews):
    """Delay of one buf_1 driven by a ramp of the ring's slew into the load of a ring stage at this fanout.

    The stage drives the next ring stage, itself loaded by fanout cells, and fanout - 1 side loads that drive
    nothing, as in the ring.
    """
    from accord import catalogue, kits, measure

    corner = kits.corner(corner_name)
    cell = catalogue.load(library, corner_name, "buf_1")
    thresholds = measure.Thresholds.from_header(kits.read_header(cell.library, corner.name))
    vdd = corner.vdd
    rise = measure.ramp_duration(slews["rise"], thresholds, "rise")
    fall = measure.ramp_duration(slews["fall"], thresholds, "fall")

    def instance(name, node_in, node_out):
        wired = {"A": node_in, "X": node_out, "VPWR": "high", "VPB": "high", "VGND": "0", "VNB": "0"}
        return f"{name} {' '.join(wired[port] for port in cell.subckt.ports)} {cell.full_name}"

    lines = [f"* buf_1 stage against its ring: {cell.full_name}", f".lib {kits.models_path()} {corner.section}",
             f".temp {corner.temp}", ".options method=gear reltol=1e-4 gmin=1e-15", cell.subckt.text,
             f"vhigh high 0 {vdd}",
             f"vin in 0 pwl(0 0 200p 0 {200e-12 + rise:.6g} {vdd} 1200p {vdd} {1200e-12 + fall:.6g} 0)",
             instance("xstage", "in", "out"), instance("xnext", "out", "next")]
    lines += [instance(f"xside{index}", "out", f"side{index}") for index in range(fanout - 1)]
    lines += [instance(f"xload{index}", "next", f"load{index}") for index in range(fanout)]
    lines.append(".end")
    spice = NgSpice(label=cell.full_name)
    spice.load("\n".join(lines).splitlines())
    spice.command("tran 0.2p 2400p 0 0.2p")
    time, vin, vout = spice.vector("time"), spice.vector("in"), spice.vector("out")
    return {edge: float(measure.edge_delays(time, vin, vout, vdd, thresholds, edge, "positive_unate")[0])
            for edge in ("rise", "fall")}


def array_with_additions(library, corner_name, cell_name, fanouts, load, shunt):
    """C_L and I_L of one arc's array alone, with a capacitor and with a resistor on every measured output.

    With the capacitor the frequencies and ramps are those of the ring slowed by (C_L + load) / C_L, so that
    each window still opens on quiet stages.
    """
    from accord import benches
    from accord.characterise import array_fit, logic_levels

    cell, deck, thresholds = loaded_deck(library, corner_name, cell_name)
    arc = cell.arcs[0]
    v_high, v_low = logic_levels(benches.array(deck, arc), deck.vdd, arc.sense)
    held = {"v_high": v_high, "v_low": v_low}
    found = {}
    for fanout in fanouts:
        ring = benches.ring(deck, arc, fanout, 300e-12 * (fanout + 1) / 2, thresholds)
        alone = array_fit(benches.array_frequency(deck, arc, fanout, ring, thresholds), held, "alone")
        slower = (alone.c_l + load) / alone.c_l
        loaded_ring = {**ring, **{name: ring[name] * slower for name in ("period", "slew_rise", "slew_fall")}}
        loaded = array_fit(benches.array_frequency(deck, arc, fanout, loaded_ring, thresholds, load=load), held,
                           "load")
        shunted = array_fit(benches.array_frequency(deck, arc, fanout, ring, thresholds, shunt=shunt), held, "shunt")
        found[fanout] = {name: {"c_l": line.c_l, "i_l": line.i_l, "residual": line.residual}
                         for name, line in (("alone", alone), ("load", loaded), ("shunt", shunted))}
    return {"lines": found, "v_high": v_high}


def step_at_loads(library, corner_name, cell_name, loads):
    """Integral of the 50 to 100 % window and step discharge time at each load, per arc and edge."""
    from accord import benches, catalogue, kits, measure
    from accord.characterise import cell_deck_of, logic_levels
    from accord.deck import kit_source

    corner = kits.corner(corner_name)
    cell = catalogue.load(library, corner_name, cell_name)
    source = kit_source(kits.models_path(), corner.section, corner.temp, cell.subckt.text)
    deck = cell_deck_of(NgSpice(label=cell.full_name), cell, corner, source)
    sweeps = benches.elr(deck, cell.arcs)
    integrals, levels = {}, {}
    for arc in cell.arcs:
        key = benches.arc_key(arc)
        v_high, v_low = logic_levels(benches.array(deck, arc, cell.arcs), deck.vdd, arc.sense)
        levels[key] = (v_low, v_high)
        integrals[key] = {edge: measure.resistance_integral(
            sweeps[key][edge]["v"], sweeps[key][edge]["i"],
            *measure.elr_window("50-100", measure.pull(edge), v_low, v_high)) for edge in benches.EDGES}

    times = {}
    for load in loads:
        expected = {key: {edge: load * value for edge, value in edges.items()} for key, edges in integrals.items()}
        times[repr(load)] = benches.step_discharge(deck, cell.arcs, levels, expected, load=load)
    return {"library": library, "cell": cell_name, "corner": corner_name,
            "senses": {benches.arc_key(arc): arc.sense for arc in cell.arcs}, "integrals": integrals, "times": times}


CAPACITOR_CELL = "capacitor_1"


def capacitor_pincap(capacitance, resistance, vdd=1.8, transitions=None, series=None):
    """The pincap bench on a deck whose cell is a capacitor from A to VGND, with an ideal inverter behind a
    resistor on its output; with series, the capacitor sits behind that resistance.

    The inverter reads its input's voltage and draws no current, so the pin's charge is the capacitor's alone.
    """
    from accord import benches, kits, measure
    from accord.deck import CellDeck, DeckSource
    from accord.logic import Arc
    from accord.netlists import Subckt

    ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    pin = ["cpin A VGND {capacitance:.6g}".format(capacitance=capacitance)] if series is None else [
        f"rseries A inner {series:.6g}", f"cpin inner VGND {capacitance:.6g}"]
    text = "\n".join([f".subckt {CAPACITOR_CELL} {' '.join(ports)}", *pin,
                      "bout inverted VGND v=v(VPWR)-v(A)", f"rout inverted Y {resistance:.6g}", ".ends"])
    subckt = Subckt(name=CAPACITOR_CELL, ports=ports, devices=[], text=text)
    source = DeckSource(models="* no device models", netlist=text, label="capacitor")
    deck = CellDeck(NgSpice(label=CAPACITOR_CELL), CAPACITOR_CELL, "tt_025C_1v80", source, subckt, ["A"], "Y", vdd)
    arc = Arc(pin="A", output="Y", sense="negative_unate", when=(), when_string="")
    thresholds = measure.Thresholds.from_header(kits.read_header("sky130_fd_sc_hd", "tt_025C_1v80"))
    try:
        return "value", benches.pincap(deck, [arc], thresholds, transitions=transitions, label=CAPACITOR_CELL)
    except benches.BenchError as error:
        return "error", str(error)


def pincap_at_points(library, corner_name, cell_name, points):
    """Pin capacitance of every arc and input edge at each (slew, load) point, with the seconds each point took."""
    import time

    from accord import benches, catalogue, kits, measure
    from accord.characterise import cell_deck_of, logic_levels, output_transitions
    from accord.deck import kit_source

    corner = kits.corner(corner_name)
    cell = catalogue.load(library, corner_name, cell_name)
    source = kit_source(kits.models_path(), corner.section, corner.temp, cell.subckt.text)
    deck = cell_deck_of(NgSpice(label=cell.full_name), cell, corner, source)
    thresholds = measure.Thresholds.from_header(kits.read_header(cell.library, corner.name))
    sweeps = benches.elr(deck, cell.arcs)
    levels = {}
    for arc in cell.arcs:
        v_high, v_low = logic_levels(benches.array(deck, arc, cell.arcs), deck.vdd, arc.sense)
        levels[benches.arc_key(arc)] = (v_low, v_high)
    results = []
    for slew, load in points:
        started = time.perf_counter()
        transitions = output_transitions(sweeps, levels, cell.arcs, load)
        result = benches.pincap(deck, cell.arcs, thresholds, slew=slew, load=load, transitions=transitions,
                                label=cell.full_name)
        results.append({**result, "seconds": time.perf_counter() - started})
    return {"library": library, "cell": cell_name, "corner": corner_name, "points": results}


def inverter_chain(library, corner_name):
    """Five inverters, each loaded by the next and three copies (the last by four), driven by an inverter that
    carries stage 1 and three copies, at the inverter's fanout-4 period, with the fanout-4 ring delays of the
    committed reference data."""
    from accord import published
    from accord.chain import ChainStage, simulate

    table = published.read_table(published.published_path(ROOT, corner_name, library))
    rows = {row.texts["edge"]: row for row in table.rows if row.texts["cell"].endswith("__inv_1")}
    ring = {edge: row.numbers["tpd_fo4_ps"] for edge, row in rows.items()}
    stages = [ChainStage("inv_1", "A", "", 3)] * 4 + [ChainStage("inv_1", "A", "", 4)]
    result = simulate("inverters", library, corner_name, stages, rows["rise"].numbers["period_fo4_ps"] * 1e-12,
                      5 * max(ring.values()) * 1e-12, driver_copies=3)
    return result, ring


def stack_edge_both_ways(library, corner_name, cell_name, pin, edge, slew, load, neighbours):
    """One point-edge in the grid bench beside other point-edges of the same pin, and alone in its own deck."""
    from accord import benches, catalogue, grid_bench, kits, measure
    from accord.characterise import cell_deck_of
    from accord.deck import kit_source

    corner = kits.corner(corner_name)
    cell = catalogue.load(library, corner_name, cell_name)
    arc = next(arc for arc in cell.arcs if arc.pin == pin)
    thresholds = measure.Thresholds.from_header(kits.read_header(cell.library, corner_name))
    index = kits.read_timing_indices(library, corner_name, cell_name)[0]
    estimate = 2e-9
    point = grid_bench.GridPoint(arc, edge, slew, load, estimate)
    others = [grid_bench.GridPoint(arc, other_edge, other_slew, index.loads[0], estimate)
              for other_edge in benches.EDGES for other_slew in index.slews][:neighbours]
    spice = NgSpice(label=cell.full_name)
    source = kit_source(kits.models_path(), corner.section, corner.temp, cell.subckt.text)
    deck = cell_deck_of(spice, cell, corner, source)
    results, cost = grid_bench.grid(deck, [*others, point], thresholds)
    alone = grid_bench.single_point(spice, cell, corner_name, source, point, thresholds, corner.vdd)
    return results[-1], alone, cost["transients"], spice.model_loads


def grid_points(library, corner_name, cell_name, edge, points, estimate):
    """Delay and slew of each (slew, load) of a cell's first arc in the grid bench, one transient a point."""
    from accord import catalogue, grid_bench, kits, measure
    from accord.characterise import cell_deck_of
    from accord.deck import kit_source

    corner = kits.corner(corner_name)
    cell = catalogue.load(library, corner_name, cell_name)
    thresholds = measure.Thresholds.from_header(kits.read_header(cell.library, corner_name))
    spice = NgSpice(label=cell.full_name)
    deck = cell_deck_of(spice, cell, corner, kit_source(kits.models_path(), corner.section, corner.temp,
                                                        cell.subckt.text))
    found = []
    for slew, load in points:
        results, _ = grid_bench.grid(deck, [grid_bench.GridPoint(cell.arcs[0], edge, slew, load, estimate)],
                                     thresholds)
        found.append(results[0])
    return found
