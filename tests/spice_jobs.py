from concurrent.futures import ProcessPoolExecutor
from multiprocessing import get_context

from accord.simulator import NgSpice, SimulationError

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
    deck = CellDeck(spice, cell.full_name, corner.name, source, cell.subckt.ports, cell.inputs, cell.output,
                    corner.vdd)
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
