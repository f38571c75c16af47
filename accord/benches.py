import numpy as np

from . import measure
from .deck import INSTANCES, SLOTS, STAGES, instance, ring_net, stage_input_net
from .errors import AccordError

EDGES = ("rise", "fall")
RING_FANOUTS = (1, 2, 3, 4)
MEASURED_STAGES = (1, 2, 3)
SWEEP_STEP = 1e-3
RING_RELEASE = 50e-12
RING_FIRST_CYCLES = 16
RING_SETTLED_PERIODS = 6
RING_ATTEMPTS = 4
RING_STEP_MARGIN = 0.75
STEP_LOAD = 1e-12
STEP_EDGE = 1e-12
STEP_START = 20e-12
STAGE_RAMP = 50e-12
STAGE_MEASURED = 2


class BenchError(AccordError):
    pass


def arc_key(arc):
    return f"{arc.pin}:{arc.when_string or '-'}"


def held_level(arc, edge):
    """Input level that turns on the pull-down (output fall) or pull-up (output rise) of an arc."""
    if arc.sense == "negative_unate":
        return "high" if edge == "fall" else "low"
    if arc.sense == "positive_unate":
        return "high" if edge == "rise" else "low"
    raise BenchError(f"unknown timing sense {arc.sense}")


def _inverting(arc, bench):
    if arc.sense != "negative_unate":
        raise BenchError(f"{bench} of positive-unate arc {arc_key(arc)} needs an inverting stage, which is not built")


def _save(deck, vectors):
    deck.spice.command("delete all")
    deck.spice.command("save " + " ".join(vectors))


def elr(deck, arcs):
    """DC output current of every pull-down and pull-up at once, output swept rail to rail."""
    jobs = [(arc, edge) for arc in arcs for edge in EDGES]
    if len(jobs) > INSTANCES:
        raise BenchError(f"{len(jobs)} ELR sweeps exceed the {INSTANCES} instances of the deck")
    deck.idle()
    for index, (arc, edge) in enumerate(jobs):
        deck.set_side(index, arc.when)
        deck.connect(index, arc.pin, held_level(arc, edge))
        deck.sweep(index, True)
    _save(deck, ["sweep"] + [f"vw{index}#branch" for index in range(len(jobs))])
    deck.spice.command(f"dc vsweep 0 {deck.vdd:g} {SWEEP_STEP:g}")
    voltage = deck.spice.vector("sweep")
    result = {}
    for index, (arc, edge) in enumerate(jobs):
        # vw carries current out of the cell into the sweep source
        current = -deck.spice.vector(f"vw{index}#branch")
        result.setdefault(arc_key(arc), {})[edge] = {"v": voltage.tolist(), "i": current.tolist()}
    deck.spice.clear()
    return result


def step_discharge(deck, arcs, levels, expected):
    """Each pull-down and pull-up stepped into 1 pF; time from the held level to the middle."""
    jobs = [(arc, edge) for arc in arcs for edge in EDGES]
    deck.idle()
    longest = 0.0
    for index, (arc, edge) in enumerate(jobs):
        deck.set_side(index, arc.when)
        deck.connect(index, arc.pin, "source")
        deck.load(index, STEP_LOAD)
        start_level = deck.vdd if held_level(arc, edge) == "low" else 0.0
        end_level = deck.vdd - start_level
        deck.drive(index, [(0, start_level), (STEP_START, start_level), (STEP_START + STEP_EDGE, end_level)])
        longest = max(longest, expected[arc_key(arc)][edge])
    stop = STEP_START + 3 * longest
    _save(deck, [f"y{index}" for index in range(len(jobs))])
    deck.spice.command(f"tran {stop / 2000:.4g} {stop:.4g} 0 {longest / 400:.4g}")
    time = deck.spice.vector("time")
    result = {}
    for index, (arc, edge) in enumerate(jobs):
        v_low, v_high = levels[arc_key(arc)]
        middle = (v_low + v_high) / 2
        output = deck.spice.vector(f"y{index}")
        found = measure.crossings(time, output, middle, edge)
        if found.size == 0:
            raise BenchError(f"step into 1 pF on {arc_key(arc)} {edge} never reached the middle")
        result.setdefault(arc_key(arc), {})[edge] = float(found[0] - (STEP_START + STEP_EDGE / 2))
    deck.spice.clear()
    return result


def _wire_stage(deck, stage, arc, fanout, first_from="ring"):
    for slot in range(SLOTS):
        index = instance(stage, slot)
        deck.set_side(index, arc.when)
        if slot == 0:
            deck.connect(index, arc.pin, first_from)
        elif slot < fanout:
            deck.connect(index, arc.pin, "ring")
        else:
            deck.connect(index, arc.pin, "low")


def array(deck, arc):
    """Ring opened after stage 5 and held at either rail: logic levels and quiescent current."""
    _inverting(arc, "array")
    deck.idle()
    for stage in range(STAGES):
        _wire_stage(deck, stage, arc, 1, first_from="ring" if stage else "low")
    _save(deck, [ring_net(stage) for stage in MEASURED_STAGES]
          + [f"vp{instance(stage, 0)}#branch" for stage in MEASURED_STAGES])
    held = {}
    for rail in ("low", "high"):
        deck.connect(instance(0, 0), arc.pin, rail)
        deck.spice.command("op")
        outputs = {stage: float(deck.spice.vector(ring_net(stage))[0]) for stage in MEASURED_STAGES}
        currents = {stage: float(-deck.spice.vector(f"vp{instance(stage, 0)}#branch")[0]) for stage in MEASURED_STAGES}
        held[rail] = {"outputs": outputs, "currents": currents}
        deck.spice.clear()
    return held


def ring_plan(edges, cycles, period, attempts):
    """After a ring run: ("done", first accepted edge) or ("again", cycles, period) for the next run."""
    edges = np.asarray(edges, dtype=float)
    used = period
    if edges.size >= 2:
        period = float(np.median(np.diff(edges)))
    # the time step follows the guessed period, so a guess far too long gives coarse delays
    if period < RING_STEP_MARGIN * used:
        if attempts >= RING_ATTEMPTS:
            raise measure.MeasurementError(f"the ring period {period:.4g} s kept falling short of the guess {used:.4g} s")
        return "again", cycles, period
    try:
        first = measure.period_acceptance(edges)
    except measure.MeasurementError:
        if cycles >= measure.CYCLE_LIMIT or attempts >= RING_ATTEMPTS:
            raise
        # a guess far too short leaves few edges, so the first length is run again at the measured period
        if edges.size < RING_FIRST_CYCLES // 2:
            if edges.size < 2:
                period *= 4
            return "again", cycles, period
        return "again", measure.CYCLE_LIMIT, period
    if edges.size - 1 - first >= RING_SETTLED_PERIODS or cycles >= measure.CYCLE_LIMIT:
        return "done", first
    if attempts >= RING_ATTEMPTS:
        raise measure.MeasurementError(f"the ring left fewer than {RING_SETTLED_PERIODS} settled periods "
                                       f"in {attempts} runs")
    return "again", min(measure.CYCLE_LIMIT, max(cycles + 1, first + RING_SETTLED_PERIODS + 2)), period


def ring(deck, arc, fanout, period_guess, thresholds):
    """Five-stage ring of one arc at one fanout, run until three periods agree."""
    _inverting(arc, "ring")
    deck.idle()
    for stage in range(STAGES):
        _wire_stage(deck, stage, arc, fanout)
    deck.start(RING_RELEASE)
    vectors = [ring_net(stage) for stage in range(STAGES)]
    vectors += [f"vp{instance(stage, 0)}#branch" for stage in MEASURED_STAGES]
    cycles = RING_FIRST_CYCLES
    period = period_guess
    attempts = []
    while True:
        stop = RING_RELEASE + cycles * period * 1.05
        step = period / 400
        _save(deck, vectors)
        deck.spice.command(f"tran {step:.4g} {stop:.4g} 0 {step:.4g}")
        waves = {name: deck.spice.vector(name) for name in ["time"] + vectors}
        deck.spice.clear()
        edges = measure.crossings(waves["time"], waves[ring_net(STAGE_MEASURED)], deck.vdd / 2, "rise")
        edges = edges[edges > RING_RELEASE]
        attempts.append({"cycles": cycles, "edges": int(edges.size)})
        plan = ring_plan(edges, cycles, period, len(attempts))
        if plan[0] == "done":
            first = plan[1]
            break
        _, cycles, period = plan
    start, stop = edges[first], edges[-1]
    periods = np.diff(edges[first:])
    result = {"fanout": fanout, "attempts": attempts, "period": float(periods.mean()),
              "accepted_from": float(start), "accepted_to": float(stop), "cycles": int(periods.size)}
    time = waves["time"]
    for edge in EDGES:
        delays, slews = [], []
        for stage in MEASURED_STAGES:
            delays.append(measure.edge_delays(
                time, waves[stage_input_net(stage)], waves[ring_net(stage)], deck.vdd, thresholds,
                edge, arc.sense, start=start, stop=stop).mean())
            slews.append(measure.edge_slews(time, waves[ring_net(stage)], deck.vdd, thresholds, edge,
                                            start=start, stop=stop).mean())
        result[f"delay_{edge}"] = float(np.mean(delays))
        result[f"slew_{edge}"] = float(np.mean(slews))
    currents = [measure.mean_over(time, -waves[f"vp{instance(stage, 0)}#branch"], start, stop)
                for stage in MEASURED_STAGES]
    result["idda"] = float(np.mean(currents))
    return result


def stage_chain(deck, arc, settle, thresholds):
    """Open ring at fanout 3 driven by a ramp; both output edges of stage 3."""
    _inverting(arc, "stage")
    deck.idle()
    for stage in range(STAGES):
        _wire_stage(deck, stage, arc, 3, first_from="source" if stage == 0 else "ring")
    first = instance(0, 0)
    rise_at = 2 * STAGE_RAMP
    fall_at = rise_at + STAGE_RAMP + settle
    stop = fall_at + STAGE_RAMP + settle
    deck.drive(first, [(0, 0), (rise_at, 0), (rise_at + STAGE_RAMP, deck.vdd),
                       (fall_at, deck.vdd), (fall_at + STAGE_RAMP, 0)])
    step = settle / 2000
    vin, vout = stage_input_net(STAGE_MEASURED), ring_net(STAGE_MEASURED)
    _save(deck, [vin, vout])
    deck.spice.command(f"tran {step:.4g} {stop:.4g} 0 {step:.4g}")
    result = {}
    for edge in EDGES:
        in_edge = measure.input_edge(edge, arc.sense)
        in_level = deck.vdd * (thresholds.input_rise if in_edge == "rise" else thresholds.input_fall)
        out_level = deck.vdd * (thresholds.output_rise if edge == "rise" else thresholds.output_fall)
        result[f"delay_{edge}"] = deck.spice.measure(
            f"stage_{edge}",
            f"tran trig v({vin}) val={in_level:.6g} {in_edge}=1 targ v({vout}) val={out_level:.6g} {edge}=1",
        )
    deck.spice.clear()
    return result
