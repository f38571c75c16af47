import numpy as np

from . import measure
from .deck import INVERTER_INPUT, STAGES, bank_instance, ring_instance, ring_net, stage_input_net
from .errors import AccordError

EDGES = ("rise", "fall")
RING_FANOUTS = (1, 2, 3, 4)
MEASURED_STAGES = (1, 2, 3)
# stage 4 of a positive-unate ring drives stage 5, which is another state or the inverter
POSITIVE_MEASURED_STAGES = (1, 2)
SWEEP_STEP = 1e-3
RING_RELEASE = 50e-12
RING_START_PERIODS = 1
RING_START_GROWTH = 1.3
RING_START_LIMIT = 128
RING_FIRST_CYCLES = 7
RING_SETTLED_PERIODS = 3
RING_RUNS = 8
RING_STEP_MARGIN = 0.9
RING_LENGTH_MARGIN = 1.05
RING_STEPS_PER_PERIOD = 200
# ring waveforms are smooth and sampled at P/200, where a linear crossing is 0.06 % off at ss
RING_CROSSING_ORDER = 3
# the step load dwarfs the cell's own output capacitance, and the discharge outlasts a two-stage arc's inner
# transition, so both stay below a fifth of the 2 % bound
STEP_LOAD = 50e-12
STEP_EDGE = 1e-12
STEP_START = 20e-12
# the table point of the pin capacitance, the same in both libraries
PINCAP_SLEW = 100e-12
PINCAP_LOAD = 10e-15
PINCAP_START = 20e-12
PINCAP_STEPS = 200
PINCAP_SETTLED = 0.01
# a probe of every cell at the three corners saw outputs settle within 1 % of VDD at most 7.2 times the longer
# of the ramp and the ELR into the load after the ramp's end (hd xor2_1 A with B low, input fall, at ss_n40C_1v44)
PINCAP_MARGIN = 10
STAGE_RAMP = 50e-12
STAGE_MEASURED = 2
# the array runs at these shares of its own ring's frequency, high to low, all below the fanout-1 ring
ARRAY_FRACTIONS = (1 / 2, 1 / 4, 1 / 8)
ARRAY_WARMUP_PERIODS = 1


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


def measured_stages(arc):
    if arc.sense == "negative_unate":
        return MEASURED_STAGES
    if arc.sense == "positive_unate":
        return POSITIVE_MEASURED_STAGES
    raise BenchError(f"unknown timing sense {arc.sense}")


def closing_state(arcs, arc):
    """Side state of stage 5: the arc's own when it inverts, else the first inverting state of the same pin.

    None means that the pin has no inverting state, so the library's inverter closes the ring.
    """
    if arc.sense == "negative_unate":
        return arc.when
    for other in arcs:
        if other.pin == arc.pin and other.sense == "negative_unate":
            return other.when
    return None


def needs_inverter(arcs):
    return any(closing_state(arcs, arc) is None for arc in arcs)


def _save(deck, vectors):
    deck.spice.command("delete all")
    deck.spice.command("save " + " ".join(vectors))


def passes(jobs, slots):
    """Jobs in groups of one per instance, because an idle instance costs as much as a busy one."""
    return [list(zip(slots, jobs[first:first + len(slots)])) for first in range(0, len(jobs), len(slots))]


def elr(deck, arcs):
    """DC output current of every pull-down and pull-up, swept rail to rail, one per cell instance in a pass."""
    result = {}
    for group in passes([(arc, edge) for arc in arcs for edge in EDGES], deck.cell_instances):
        deck.idle()
        for index, (arc, edge) in group:
            deck.set_side(index, arc.when)
            deck.connect(index, arc.pin, held_level(arc, edge))
            deck.sweep(index, True)
        _save(deck, ["sweep"] + [f"vw{index}#branch" for index, _ in group])
        deck.spice.command(f"dc vsweep 0 {deck.vdd:g} {SWEEP_STEP:g}")
        voltage = deck.spice.vector("sweep")
        for index, (arc, edge) in group:
            # vw carries current out of the cell into the sweep source
            current = -deck.spice.vector(f"vw{index}#branch")
            result.setdefault(arc_key(arc), {})[edge] = {"v": voltage.tolist(), "i": current.tolist()}
        deck.spice.clear()
    return result


def step_discharge(deck, arcs, levels, expected, load=STEP_LOAD):
    """Each pull-down and pull-up stepped into the load; time from the held level to the middle."""
    result = {}
    for group in passes([(arc, edge) for arc in arcs for edge in EDGES], deck.cell_instances):
        deck.idle()
        longest = 0.0
        for index, (arc, edge) in group:
            deck.set_side(index, arc.when)
            deck.connect(index, arc.pin, "source")
            deck.load(index, load)
            start_level = deck.vdd if held_level(arc, edge) == "low" else 0.0
            end_level = deck.vdd - start_level
            deck.drive(index, [(0, start_level), (STEP_START, start_level), (STEP_START + STEP_EDGE, end_level)])
            longest = max(longest, expected[arc_key(arc)][edge])
        stop = STEP_START + 3 * longest
        _save(deck, [f"y{index}" for index, _ in group])
        deck.spice.command(f"tran {stop / 2000:.4g} {stop:.4g} 0 {longest / 400:.4g}")
        time = deck.spice.vector("time")
        for index, (arc, edge) in group:
            v_low, v_high = levels[arc_key(arc)]
            middle = (v_low + v_high) / 2
            output = deck.spice.vector(f"y{index}")
            found = measure.crossings(time, output, middle, edge)
            if found.size == 0:
                raise BenchError(f"step into {load * 1e12:g} pF on {arc_key(arc)} {edge} never reached the middle")
            result.setdefault(arc_key(arc), {})[edge] = float(found[0] - (STEP_START + STEP_EDGE / 2))
        deck.spice.clear()
    return result


def output_rail(arc, edge, vdd):
    """Rail at which the output of an arc rests after an input edge."""
    output_edge = measure.input_edge(edge, arc.sense)
    return vdd if output_edge == "rise" else 0.0


def check_settled(level, rail, vdd, what):
    """Refuse an output that ends further than PINCAP_SETTLED of VDD from its rail."""
    if not abs(level - rail) <= PINCAP_SETTLED * vdd:
        raise BenchError(f"{what}: the output ends at {level:.6g} V, {abs(level - rail) / vdd:.3%} of VDD from "
                         f"its rail at {rail:g} V, past {PINCAP_SETTLED:.0%}")


def charge_capacitance(time, current, start, stop, v_start, v_end):
    """Charge that a source delivers between two instants over its swing."""
    swing = v_end - v_start
    if swing == 0:
        raise BenchError(f"a source that swings from {v_start:g} V to {v_end:g} V gives no capacitance")
    return measure.integral_over(time, current, start, stop) / swing


def pincap_stop(ramps, transitions, start=PINCAP_START, margin=PINCAP_MARGIN):
    """End of a pincap run: the longest ramp, then margin times the longest output transition or ramp."""
    longest = max(ramps)
    return start + longest + margin * max([longest, *transitions])


def pincap(deck, arcs, thresholds, slew=PINCAP_SLEW, load=PINCAP_LOAD, transitions=None, label=None):
    """Input capacitance of every arc's pin per input edge: the charge that its ramp source delivers for the swing.

    Each instance drives one pin from its own source, side inputs at the arc's state and output into the load.
    The charge is taken from the ramp's start to the end of the run, when the output has settled, and the charge
    within the ramp alone is recorded beside it. transitions holds an estimate of the output transition per arc
    key and input edge, which sets the length of the run.
    """
    label = label or "the cell"
    ramps = {edge: measure.ramp_duration(slew, thresholds, edge) for edge in EDGES}
    measured, swing = {}, {}
    for group in passes([(arc, edge) for arc in arcs for edge in EDGES], deck.cell_instances):
        deck.idle()
        levels, expected = {}, []
        for index, (arc, edge) in group:
            deck.set_side(index, arc.when)
            deck.connect(index, arc.pin, "source")
            deck.load(index, load)
            v_start = 0.0 if edge == "rise" else deck.vdd
            v_end = deck.vdd - v_start
            deck.drive(index, [(0, v_start), (PINCAP_START, v_start), (PINCAP_START + ramps[edge], v_end)])
            levels[index] = (v_start, v_end)
            if transitions is not None:
                expected.append(transitions[arc_key(arc)][edge])
        used = [ramps[edge] for _, (_, edge) in group]
        stop = pincap_stop(used, expected)
        step = min(used) / PINCAP_STEPS
        _save(deck, [f"vs{index}#branch" for index, _ in group] + [f"y{index}" for index, _ in group])
        deck.spice.command(f"tran {step:.4g} {stop:.6g} 0 {step:.4g}")
        time = deck.spice.vector("time")
        for index, (arc, edge) in group:
            key = arc_key(arc)
            what = f"pincap of {label} {key} input {edge}"
            # the source sends its current into the pin as a negative branch current
            current = -deck.spice.vector(f"vs{index}#branch")
            v_start, v_end = levels[index]
            end = PINCAP_START + ramps[edge]
            try:
                measured.setdefault(key, {})[edge] = charge_capacitance(time, current, PINCAP_START,
                                                                        float(time[-1]), v_start, v_end)
                swing.setdefault(key, {})[edge] = charge_capacitance(time, current, PINCAP_START, end, v_start, v_end)
            except (BenchError, measure.MeasurementError) as error:
                raise BenchError(f"{what}: {error}") from None
            output = deck.spice.vector(f"y{index}")
            check_settled(float(output[-1]), output_rail(arc, edge, deck.vdd), deck.vdd,
                          f"{what} after {stop * 1e12:.1f} ps")
        deck.spice.clear()
    return {"slew": slew, "load": load, "measured": measured, "swing": swing}


def _wire_stage(deck, stage, arc, fanout, first_from="ring", when=None):
    """A stage's ring instance, in the arc's state or another, and its bank of fanout - 1 cells of the arc."""
    ring = ring_instance(stage)
    deck.set_side(ring, arc.when if when is None else when)
    deck.connect(ring, arc.pin, first_from)
    _wire_stage_bank(deck, stage, arc, fanout)


def _wire_ring(deck, arcs, arc, fanout, first_from="ring"):
    """Five stages of an arc; stage 5 inverts, in the arc's own state, another state or the inverter."""
    closing = closing_state(arcs if arcs is not None else [arc], arc)
    if (closing is None) != (deck.inverter is not None):
        raise BenchError(f"arc {arc_key(arc)} closes its ring with "
                         f"{'the inverter' if closing is None else 'the cell'}, which stage 5 of this deck is not")
    for stage in range(STAGES - 1):
        _wire_stage(deck, stage, arc, fanout, first_from if stage == 0 else "ring")
    last = STAGES - 1
    if closing is None:
        deck.connect(ring_instance(last), INVERTER_INPUT, "ring")
        _wire_stage_bank(deck, last, arc, fanout)
    else:
        _wire_stage(deck, last, arc, fanout, when=closing)


def _wire_stage_bank(deck, stage, arc, fanout):
    bank = bank_instance(stage)
    deck.set_side(bank, arc.when)
    if fanout > 1:
        deck.bank(stage, fanout - 1)
        deck.connect(bank, arc.pin, "ring")
    else:
        deck.connect(bank, arc.pin, "low")


def array(deck, arc, arcs=None):
    """Ring opened after stage 5 and held at either rail: logic levels and quiescent current."""
    deck.idle()
    _wire_ring(deck, arcs, arc, 1, first_from="low")
    measured = measured_stages(arc)
    _save(deck, [ring_net(stage) for stage in measured] + [f"vp{ring_instance(stage)}#branch" for stage in measured])
    held = {}
    for rail in ("low", "high"):
        deck.connect(ring_instance(0), arc.pin, rail)
        deck.spice.command("op")
        outputs = {stage: float(deck.spice.vector(ring_net(stage))[0]) for stage in measured}
        currents = {stage: float(-deck.spice.vector(f"vp{ring_instance(stage)}#branch")[0]) for stage in measured}
        held[rail] = {"outputs": outputs, "currents": currents}
        deck.spice.clear()
    return held


def square_wave(periods, ramps, vdd, warmup=ARRAY_WARMUP_PERIODS):
    """Rail-to-rail square wave through the given periods, each after warm-up periods of its own.

    Returns the source points, the measured window of every period and the end of the last window.
    Windows open as a rising ramp starts, when the stages are quiet.
    """
    rise, fall = ramps
    if not (rise > 0 and fall > 0):
        raise BenchError(f"square-wave ramps of {rise:.4g} s and {fall:.4g} s are not positive")
    start = 2 * max(rise, fall)
    points, windows = [(0.0, 0.0)], []
    for period in periods:
        if not period / 2 > 2 * max(rise, fall):
            raise BenchError(f"a period of {period:.4g} s leaves no level between ramps of {rise:.4g} s "
                             f"and {fall:.4g} s")
        for count in range(warmup + 1):
            points += [(start, 0.0), (start + rise, vdd), (start + period / 2, vdd),
                       (start + period / 2 + fall, 0.0)]
            if count == warmup:
                windows.append((start, start + period))
            start += period
    return points, windows, start


def array_frequency(deck, arc, fanout, ring, thresholds, arcs=None, fractions=ARRAY_FRACTIONS, load=None,
                    shunt=None):
    """Open ring at one fanout with stage 1 driven by a square wave at several frequencies.

    Stage 1's ramps follow the edges of the ring at the same fanout, and the frequencies are shares of
    that ring's. Returns the summed supply current of the measured stages over one whole period at
    each frequency, after a warm-up period. A capacitor (load) or a resistor to ground (shunt) can be
    added to every measured stage's output.
    """
    period = ring["period"]
    ramps = (measure.ramp_duration(ring["slew_rise"], thresholds, "rise"),
             measure.ramp_duration(ring["slew_fall"], thresholds, "fall"))
    periods = sorted(period / fraction for fraction in fractions)
    points, windows, end = square_wave(periods, ramps, deck.vdd)

    deck.idle()
    _wire_ring(deck, arcs, arc, fanout, first_from="source")
    deck.drive(ring_instance(0), points)
    measured = measured_stages(arc)
    for stage in measured:
        deck.load(ring_instance(stage), load)
        deck.shunt(ring_instance(stage), shunt)
    sources = [f"vp{ring_instance(stage)}#branch" for stage in measured]
    step = period / RING_STEPS_PER_PERIOD
    deck.method("trap")
    try:
        _save(deck, sources)
        # the last window must end inside the run, whatever the rounding of the stop time
        deck.spice.command(f"tran {step:.4g} {end + 10 * step:.9g} 0 {step:.4g}")
        time = deck.spice.vector("time")
        # supply sources carry the stage current as a negative branch current
        currents = [-deck.spice.vector(name) for name in sources]
        deck.spice.clear()
    finally:
        deck.method("gear")
    totals = [sum(measure.mean_over(time, current, start, stop) for current in currents) for start, stop in windows]
    return {"fanout": fanout, "periods": periods, "currents": totals, "ramps": list(ramps),
            "stages": len(measured), "points": int(time.size)}


def first_stop(period, start_periods=RING_START_PERIODS):
    """End of a ring's first run: the start-up allowance and the first cycles after the release."""
    return RING_RELEASE + (start_periods + RING_FIRST_CYCLES) * period * RING_LENGTH_MARGIN


def start_allowance(previous):
    """Start-up allowance in periods for a ring, from the ring run before it on the same cell.

    Start-up grows with fanout, by 13 to 23 % a step for hdll inv_1 at ss_n40C_1v44.
    """
    if previous is None:
        return RING_START_PERIODS
    return max(RING_START_PERIODS, RING_START_GROWTH * previous["startup_periods"])


def ring_plan(edges, stop, period, runs):
    """After a ring run: ("done", first accepted edge) or ("again", stop, period) for the next run.

    Cycles count from the first edge. The start-up before it is counted apart, because a slow ring
    that grows from the half-VDD start can take 14 periods to reach VDD/2.
    """
    edges = np.asarray(edges, dtype=float)

    def again(next_stop, next_period):
        if runs >= RING_RUNS:
            raise measure.MeasurementError(f"the ring was not accepted in {RING_RUNS} runs "
                                           f"({edges.size} edges in the last)")
        return "again", float(next_stop), float(next_period)

    # no edge yet: run longer at the same step, never rescale
    if edges.size == 0:
        span = stop - RING_RELEASE
        if span >= RING_START_LIMIT * period * (1 - 1e-9):
            raise measure.MeasurementError(f"no edge within {RING_START_LIMIT} periods of {period:.4g} s "
                                           "after the release")
        return again(RING_RELEASE + min(2 * span, RING_START_LIMIT * period), period)
    # the first interval after the first edge still belongs to the start-up, so the period needs two more
    intervals = np.diff(edges)
    if intervals.size < 3:
        # a guess far too short would take several doublings, so the second interval replaces it
        if intervals.size == 2 and intervals[-1] > period:
            period = float(intervals[-1])
        return again(edges[0] + max((RING_FIRST_CYCLES + 1) * period * RING_LENGTH_MARGIN, 2 * (stop - edges[0])),
                     period)

    # a guess far too long gives a coarse step, so the run is repeated at the measured period
    measured = float(np.median(intervals[1:]))
    if measured < RING_STEP_MARGIN * period:
        return again(edges[0] + RING_FIRST_CYCLES * measured * RING_LENGTH_MARGIN, measured)

    cycles = edges.size - 1
    try:
        first = measure.period_acceptance(edges)
    except measure.MeasurementError:
        if cycles >= measure.CYCLE_LIMIT:
            raise
        longer = min(measure.CYCLE_LIMIT + 1, 2 * cycles + RING_SETTLED_PERIODS)
        return again(edges[0] + longer * measured * RING_LENGTH_MARGIN, measured)
    if cycles - first >= RING_SETTLED_PERIODS or cycles >= measure.CYCLE_LIMIT:
        return "done", first
    longer = min(measure.CYCLE_LIMIT + 1, first + RING_SETTLED_PERIODS + 2)
    return again(edges[0] + longer * measured * RING_LENGTH_MARGIN, measured)


def settle_ring(simulate, guess, start_periods=RING_START_PERIODS):
    """Run simulate(stop, period) until three consecutive periods agree.

    simulate returns the rising edges after the release and the run's waveforms. The result is the
    last run's waveforms and edges, the first accepted edge and a record of every run.
    """
    stop, period = first_stop(guess, start_periods), guess
    attempts = []
    while True:
        edges, waves = simulate(stop, period)
        attempts.append({"stop": stop, "period": period, "edges": int(len(edges))})
        plan = ring_plan(edges, stop, period, len(attempts))
        if plan[0] == "done":
            return waves, np.asarray(edges, dtype=float), plan[1], attempts
        _, stop, period = plan


def ring(deck, arc, fanout, period_guess, thresholds, start_periods=RING_START_PERIODS, method="trap",
         steps_per_period=RING_STEPS_PER_PERIOD, arcs=None):
    """Five-stage ring of one arc at one fanout, run until three periods agree."""
    deck.idle()
    _wire_ring(deck, arcs, arc, fanout)
    deck.start(RING_RELEASE)
    deck.method(method)
    measured = measured_stages(arc)
    vectors = [ring_net(stage) for stage in range(STAGES)]
    vectors += [f"vp{ring_instance(stage)}#branch" for stage in range(STAGES)]

    def simulate(stop, period):
        step = period / steps_per_period
        _save(deck, vectors)
        deck.spice.command(f"tran {step:.4g} {stop:.4g} 0 {step:.4g}")
        waves = {name: deck.spice.vector(name) for name in ["time"] + vectors}
        deck.spice.clear()
        edges = measure.crossings(waves["time"], waves[ring_net(STAGE_MEASURED)], deck.vdd / 2, "rise",
                                  RING_CROSSING_ORDER)
        return edges[edges > RING_RELEASE], waves

    try:
        waves, edges, first, attempts = settle_ring(simulate, period_guess, start_periods)
    finally:
        deck.method("gear")
    start, stop = edges[first], edges[-1]
    periods = np.diff(edges[first:])
    result = {"fanout": fanout, "attempts": attempts, "period": float(periods.mean()),
              "first_edge": float(edges[0]), "accepted_from": float(start), "accepted_to": float(stop),
              "cycles": int(periods.size),
              "startup_periods": float((edges[0] - RING_RELEASE) / periods.mean())}
    time = waves["time"]
    for edge in EDGES:
        delays, slews = [], []
        for stage in measured:
            delays.append(measure.edge_delays(
                time, waves[stage_input_net(stage)], waves[ring_net(stage)], deck.vdd, thresholds,
                edge, arc.sense, start=start, stop=stop, order=RING_CROSSING_ORDER).mean())
            slews.append(measure.edge_slews(time, waves[ring_net(stage)], deck.vdd, thresholds, edge,
                                            start=start, stop=stop, order=RING_CROSSING_ORDER).mean())
        result[f"delay_{edge}"] = float(np.mean(delays))
        result[f"slew_{edge}"] = float(np.mean(slews))
    currents = {stage: measure.mean_over(time, -waves[f"vp{ring_instance(stage)}#branch"], start, stop)
                for stage in range(STAGES)}
    result["idda"] = float(np.mean([currents[stage] for stage in measured]))
    # stage 5 of a positive-unate ring is another state or the inverter, so the ring's own current is summed
    result["ring_current"] = float(sum(currents.values()))
    return result


def stage_chain(deck, arc, period, thresholds, side_load=None, arcs=None):
    """Open ring at fanout 3, stage 1 driven at the fanout-3 ring's period; both output edges of stage 3.

    The gated delays are the second of each edge, once the stage has switched as it does in the ring.
    The first fall, and the first rise of a second run that starts high, are the stage's first
    transitions from rest, whose inner stack nodes hold their DC values.
    """
    half = period / 2
    if not half > 2 * STAGE_RAMP:
        raise BenchError(f"a stage period of {period:.4g} s leaves no time between the {STAGE_RAMP:.4g} s ramps")
    deck.idle()
    _wire_ring(deck, arcs, arc, 3, first_from="source")
    # the side loads of a fanout ring drive nothing unless a capacitor is asked for
    for stage in range(STAGES):
        deck.load(bank_instance(stage), side_load)
    first = ring_instance(0)
    vin, vout = stage_input_net(STAGE_MEASURED), ring_net(STAGE_MEASURED)
    step = period / 2000

    def run(start_level, edges):
        points, level, time = [(0, start_level)], start_level, 2 * STAGE_RAMP
        for _ in range(edges):
            points += [(time, level), (time + STAGE_RAMP, deck.vdd - level)]
            level = deck.vdd - level
            time += half
        deck.drive(first, points)
        _save(deck, [vin, vout])
        deck.spice.command(f"tran {step:.4g} {time:.4g} 0 {step:.4g}")

    def delay(edge, occurrence):
        in_edge = measure.input_edge(edge, arc.sense)
        in_level = deck.vdd * (thresholds.input_rise if in_edge == "rise" else thresholds.input_fall)
        out_level = deck.vdd * (thresholds.output_rise if edge == "rise" else thresholds.output_fall)
        return deck.spice.measure(
            f"stage_{edge}_{occurrence}",
            f"tran trig v({vin}) val={in_level:.6g} {in_edge}={occurrence} "
            f"targ v({vout}) val={out_level:.6g} {edge}={occurrence}",
        )

    # from a low start stage 3 rests high behind three inverting stages and low behind positive ones,
    # so its first transition leaves rest and the second of each edge follows a whole cycle
    leaving = "fall" if arc.sense == "negative_unate" else "rise"
    run(0.0, 4)
    result = {"period": period, f"rest_{leaving}": delay(leaving, 1)}
    for edge in EDGES:
        result[f"delay_{edge}"] = delay(edge, 2)
    deck.spice.clear()

    run(deck.vdd, 1)
    other = measure.opposite(leaving)
    result[f"rest_{other}"] = delay(other, 1)
    deck.spice.clear()
    return result
