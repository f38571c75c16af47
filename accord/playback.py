import json
import math
import re
import sys
import time
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from . import kits, measure, published, reference, workers
from .chain import STAGE_COUNT, ChainStage, chain_files, read_chain_file, read_stages
from .errors import AccordError

CASES = Path("tests/cases/chains")
DELAYS_SUFFIX = ".delays.csv"
RESULT = "chain.json"
EDGES = ("rise", "fall")
FIGURES = ("gated", "rest")
EFFORT_RANGE = (2.0, 6.0)
BOUND = 0.10
# a fresh run of a committed chain repeats its delays within this share
AGREEMENT = 1e-3
CHAINS_PER_LIBRARY = 4
# every cell of a chain past the bound is left out of the effort model and listed under this key
EFFORT_KEY = "accord:effort:"
PS = 1e-12
DESIGNED = ("the copies of each stage, and of stage 1 on the driving inverter, are the least that put g * h of "
            f"both its edges between {EFFORT_RANGE[0]:g} and {EFFORT_RANGE[1]:g}")
STAGES_LINE = re.compile(r"^# stages (?P<stages>.+)$")
PERIOD_LINE = re.compile(r"^# period (?P<period>\S+) ps, largest step (?P<step>\S+) ps$")
DELAYS_HEADER = "edge,figure,stage,delay_ps"


class PlaybackError(AccordError):
    pass


# chain cases

@dataclass(frozen=True)
class Case:
    path: Path
    name: str
    library: str
    corner: str
    stages: tuple
    # dangling copies of stage 1's pin on the driving inv_1, which set its own effort
    driver_copies: int = 0

    def describe(self):
        return ", ".join(f"{stage.cell} {stage.pin}" + (f" when {stage.when}" if stage.when else "")
                         for stage in self.stages)

    def delays_path(self):
        return delays_path(self.path)

    def signature(self):
        """The driver's copies and the stages as CELL:PIN:WHEN:COPIES, which a delays file repeats."""
        return " ".join([f"driver:{self.driver_copies}"]
                        + [f"{stage.cell}:{stage.pin}:{stage.when}:{stage.copies}" for stage in self.stages])


def delays_path(path):
    """The committed delays beside a chain case."""
    path = Path(path)
    return path.with_name(path.name.removesuffix(".toml") + DELAYS_SUFFIX)


def replaced_chain(path):
    """Library, corner, driver copies and stages of the case that a new one replaces, or None where it is no case."""
    try:
        case = read_case(path)
    except AccordError:
        return None
    return case.library, case.corner, case.driver_copies, case.stages


def read_case(path):
    """A chain case: its library, corner and 5 to 8 stages, each an arc and a count of dangling copies."""
    found, library, corner = read_chain_file(path, ("library", "corner", "driver_copies", "stage"), PlaybackError,
                                             "no chain case")
    path = Path(path)
    driver_copies = found.get("driver_copies")
    if isinstance(driver_copies, bool) or not isinstance(driver_copies, int) or driver_copies < 0:
        raise PlaybackError(f"{path}: driver_copies is {driver_copies!r}, not a whole number of at least 0")
    stages = read_stages(found, path, PlaybackError, last_least=1)
    return Case(path=path, name=path.name.removesuffix(".toml"), library=library, corner=corner, stages=stages,
                driver_copies=driver_copies)


def case_text(library, corner, stages, command, driver_copies):
    lines = [f"# written by `{command}`; {DESIGNED}", f'library = "{library}"', f'corner = "{corner}"',
             f"driver_copies = {driver_copies}"]
    for stage in stages:
        lines += ["", "[[stage]]", f'cell = "{stage.cell}"', f'pin = "{stage.pin}"', f'when = "{stage.when}"',
                  f"copies = {stage.copies}"]
    return "\n".join(lines) + "\n"


# efforts of the committed reference data

@dataclass(frozen=True)
class Effort:
    """One arc and output edge: g, p and tau, so T0 = p * tau and T1 = g * tau."""
    g: float
    p: float
    tau: float

    @property
    def t0(self):
        return self.p * self.tau

    @property
    def t1(self):
        return self.g * self.tau


@dataclass(frozen=True)
class ArcFigures:
    cell: str
    pin: str
    when: str
    efforts: dict
    # pin capacitance per input edge, in fF
    capacitance: dict
    period_ps: float
    line: int


class Reference:
    """Efforts, pin capacitances and fanout-4 periods of one library's committed reference table."""

    def __init__(self, root, corner, library):
        self.library = library
        self.corner = corner
        self.table = published.read_table(published.published_path(root, corner, library))
        self.rows = {}
        for row in self.table.rows:
            cell = row.texts["cell"].split("__", 1)[-1]
            self.rows[(cell, row.texts["pin"], row.texts["when"], row.texts["edge"])] = row
        self.arcs = {}

    def _number(self, row, column):
        if column not in row.numbers:
            raise PlaybackError(self.table.at(self.table.header_line, column, "is missing, and the playback "
                                                                               "needs it"))
        return row.numbers[column]

    def effort(self, row):
        tau = self._number(row, "tau_ps")
        if not tau > 0:
            raise PlaybackError(self.table.at(row.line, "tau_ps", f"tau of {tau!r} ps is not a positive delay"))
        return Effort(g=self._number(row, "g"), p=self._number(row, "p"), tau=tau)

    def arc(self, cell, pin, when):
        key = (cell, pin, when)
        if key not in self.arcs:
            rows = {edge: self.rows.get((cell, pin, when, edge)) for edge in EDGES}
            where = f"{self.library} {cell} {pin} when {when or '-'}"
            if None in rows.values():
                missing = " and ".join(edge for edge, row in rows.items() if row is None)
                raise PlaybackError(f"{self.table.path}: {where} has no {missing} row")
            first = rows["rise"]
            for edge, row in rows.items():
                if row.texts["sense"] != "negative_unate":
                    raise PlaybackError(self.table.at(row.line, "sense", f"{where} is {row.texts['sense']}, and a "
                                                                         "chain stage must invert"))
                if row.texts[published.RELEASE] != published.RELEASED:
                    raise PlaybackError(self.table.at(row.line, published.RELEASE,
                                                      f"{where} is {row.texts[published.RELEASE]}, so its efforts "
                                                      "cannot be played back"))
            self.arcs[key] = ArcFigures(
                cell=cell, pin=pin, when=when,
                efforts={edge: self.effort(row) for edge, row in rows.items()},
                capacitance={edge: self._number(first, f"pin_{edge}_ff") for edge in EDGES},
                period_ps=max(self._number(row, "period_fo4_ps") for row in rows.values()),
                line=first.line)
        return self.arcs[key]

    def inverting_cells(self):
        """Every released cell of the table with a negative-unate arc."""
        return sorted({key[0] for key, row in self.rows.items()
                       if row.texts["sense"] == "negative_unate"
                       and row.texts[published.RELEASE] == published.RELEASED})


# stage efforts

def electrical_effort(copies, ratio):
    """h of a stage loaded by the next stage and its copies (ratio C_next / C_own), or by copies of itself (None)."""
    return copies if ratio is None else (1 + copies) * ratio


def in_range(value):
    low, high = EFFORT_RANGE
    return low <= value <= high


def least_copies(g, ratio, last=False):
    """The least copies that put g * h of every edge between 2 and 6, or None when no count does.

    g and ratio map each output edge to the stage's logical effort and to C_next / C_own for an input edge
    of that direction; ratio is ignored for the last stage, whose loads are copies of its own pin.
    """
    for edge in g:
        if not g[edge] > 0 or not (last or ratio[edge] > 0):
            raise PlaybackError(f"g of {g[edge]!r} and a capacitance ratio of {None if last else ratio[edge]!r} "
                                f"on the {edge} edge give no effort")
    copies = 1 if last else 0
    while True:
        efforts = [g[edge] * electrical_effort(copies, None if last else ratio[edge]) for edge in g]
        if any(effort > EFFORT_RANGE[1] for effort in efforts):
            return None
        if all(in_range(effort) for effort in efforts):
            return copies
        copies += 1


@dataclass(frozen=True)
class StagePlan:
    stage: ChainStage
    arc: ArcFigures
    # per output edge
    h: dict

    def effort(self, edge):
        return self.arc.efforts[edge].g * self.h[edge]

    def delay(self, edge):
        """(g * h + p) * tau in ps."""
        effort = self.arc.efforts[edge]
        return (effort.g * self.h[edge] + effort.p) * effort.tau


def ratios(arc, following):
    return {edge: following.capacitance[edge] / arc.capacitance[edge] for edge in EDGES}


def stage_plans(case, figures):
    """Each stage with its arc's figures and its electrical effort per output edge."""
    arcs = [figures.arc(stage.cell, stage.pin, stage.when) for stage in case.stages]
    plans = []
    for number, (stage, arc) in enumerate(zip(case.stages, arcs)):
        following = arcs[number + 1] if number + 1 < len(arcs) else None
        for edge in EDGES:
            if not arc.capacitance[edge] > 0:
                raise PlaybackError(figures.table.at(arc.line, f"pin_{edge}_ff", f"{arc.cell} {arc.pin} has no "
                                                                                 "positive capacitance"))
        ratio = ratios(arc, following) if following else None
        plans.append(StagePlan(stage, arc, {edge: electrical_effort(stage.copies, ratio and ratio[edge])
                                            for edge in EDGES}))
    return plans


def driver_plan(case, figures, plans):
    """The driving inv_1, loaded by stage 1 and its copies; it is not counted in the path."""
    arc = figures.arc(reference.INVERTER, "A", "")
    ratio = ratios(arc, plans[0].arc)
    return StagePlan(ChainStage(reference.INVERTER, "A", "", case.driver_copies), arc,
                     {edge: electrical_effort(case.driver_copies, ratio[edge]) for edge in EDGES})


def check_efforts(case, plans, driver):
    """Refuse a case with a stage effort, or the driver's, outside 2 to 6 on either edge."""
    for number, plan in [("driver", driver), *enumerate(plans, 1)]:
        name = f"the driving {reference.INVERTER}" if number == "driver" else f"stage {number}"
        for edge in EDGES:
            effort = plan.effort(edge)
            if not in_range(effort):
                raise PlaybackError(f"{case.path}: {name} ({plan.stage.cell} {plan.stage.pin}) has g * h = "
                                    f"{plan.arc.efforts[edge].g:.4g} * {plan.h[edge]:.4g} = {effort:.4g} on its "
                                    f"{edge} edge, outside {EFFORT_RANGE[0]:g} to {EFFORT_RANGE[1]:g}")


def stage_edges(count, edge):
    """Output edge of every stage for an edge of the last stage's output, alternating along the chain."""
    return [edge if (count - number) % 2 == 0 else measure.opposite(edge) for number in range(1, count + 1)]


def model_delay(plans, edge):
    """Sum over the stages of (g * h + p) * tau in ps, each stage on its own output edge."""
    return sum(plan.delay(stage_edge) for plan, stage_edge in zip(plans, stage_edges(len(plans), edge)))


def chain_period(plans):
    """The longest fanout-4 ring period among the chain's arcs, in ps."""
    return max(plan.arc.period_ps for plan in plans)


# delays files

def delays_text(case, result, command, commit):
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise PlaybackError(f"the chain {case.name} was simulated at {commit!r}, not at a commit, so its delays "
                            "cannot be committed")
    lines = [f"# generated by `{command}` at commit {commit}; do not edit",
             f"# stages {case.signature()}",
             f"# period {result['period'] / PS:.{reference.DIGITS}g} ps, largest step "
             f"{result['step'] / PS:.{reference.DIGITS}g} ps",
             DELAYS_HEADER]
    for edge in EDGES:
        for figure in FIGURES:
            wave = result[figure][edge]
            lines.append(f"{edge},{figure},path,{wave['path'] / PS:.{reference.DIGITS}g}")
            lines += [f"{edge},{figure},{number},{delay / PS:.{reference.DIGITS}g}"
                      for number, delay in enumerate(wave["stages"], 1)]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Delays:
    path: Path
    command: str
    commit: str
    # as written, in ps
    period: str
    # (edge, figure, stage) to ps, stage "path" or a number from 1
    values: dict
    lines: dict
    # path delays that are not the sum of their stage delays
    problems: tuple = ()


def _positive(text, where):
    if not reference.NUMBER.fullmatch(text) or not math.isfinite(float(text)) or not float(text) > 0:
        raise PlaybackError(f"{where}: {text!r} is not a positive delay")
    return float(text)


def half_digit(text):
    """Half a unit in the last written digit of a number."""
    return 0.5 * 10.0 ** Decimal(text).as_tuple().exponent


def sum_problems(path, texts, values, numbers, count):
    """Every path delay further from the sum of its stage delays than the rounding of their written digits."""
    problems = []
    for edge in EDGES:
        for figure in FIGURES:
            path_key = (edge, figure, "path")
            keys = [(edge, figure, str(number)) for number in range(1, count + 1)]
            total = sum(values[key] for key in keys)
            allowance = half_digit(texts[path_key]) + sum(half_digit(texts[key]) for key in keys)
            if abs(values[path_key] - total) > allowance:
                lines = sorted(numbers[key] for key in keys)
                problems.append(f"{path}:{numbers[path_key]}: {edge} {figure} path reads {texts[path_key]} ps, and "
                                f"its stages on lines {lines[0]} to {lines[-1]} add up to {total:.7g} ps "
                                f"({100 * (values[path_key] - total) / total:+.3f} %, past the {allowance:.2g} ps "
                                "that their written digits allow)")
    return tuple(problems)


def read_delays(case, root):
    """The committed delays of a chain case; a missing, garbled or incomplete file, one of another chain, or one
    whose commit the checkout at root does not hold, fails."""
    path = case.delays_path()
    lines, generated = reference.generated_lines(path, 4, PlaybackError, "no committed delays")
    try:
        published.check_commit(generated.group("commit"), root)
    except AccordError as error:
        raise PlaybackError(f"{path}:1: the delays name a commit that cannot be found ({error})") from None
    signature = STAGES_LINE.match(lines[1])
    if not signature:
        raise PlaybackError(f"{path}:2: does not name the stages of the chain")
    if signature.group("stages") != case.signature():
        raise PlaybackError(f"{path}:2: the delays are of the stages {signature.group('stages')}, and {case.path} "
                            f"holds {case.signature()}")
    period = PERIOD_LINE.match(lines[2])
    if not period:
        raise PlaybackError(f"{path}:3: does not give the period and step of the run")
    _positive(period.group("period"), f"{path}:3")
    _positive(period.group("step"), f"{path}:3")
    if lines[3] != DELAYS_HEADER:
        raise PlaybackError(f"{path}:4: the header is {lines[3]!r}, not {DELAYS_HEADER!r}")
    count = len(case.stages)
    stages = ["path"] + [str(number) for number in range(1, count + 1)]
    values, numbers, texts = {}, {}, {}
    for number, line in enumerate(lines[4:], 5):
        fields = line.split(",")
        where = f"{path}:{number}"
        if len(fields) != 4:
            raise PlaybackError(f"{where}: {len(fields)} fields, not 4")
        edge, figure, stage, delay = fields
        if edge not in EDGES or figure not in FIGURES or stage not in stages:
            raise PlaybackError(f"{where}: {edge} {figure} {stage} is not an edge, figure and stage of a chain of "
                                f"{count} stages")
        key = (edge, figure, stage)
        if key in values:
            raise PlaybackError(f"{where}: {edge} {figure} {stage} again, first on line {numbers[key]}")
        values[key] = _positive(delay, where)
        numbers[key] = number
        texts[key] = delay
    missing = [" ".join(key) for key in ((edge, figure, stage) for edge in EDGES for figure in FIGURES
                                         for stage in stages) if key not in values]
    if missing:
        raise PlaybackError(f"{path}:{len(lines)}: no delay for {', '.join(missing)}")
    return Delays(path=path, command=generated.group("command"), commit=generated.group("commit"),
                  period=period.group("period"), values=values, lines=numbers,
                  problems=sum_problems(path, texts, values, numbers, count))


def period_problems(delays, plans):
    """A committed run at another period than the committed reference data now gives."""
    period = f"{chain_period(plans):.{reference.DIGITS}g}"
    if delays.period == period:
        return []
    return [f"{delays.path}:3: the chain was simulated at a period of {delays.period} ps, and the committed "
            f"reference data gives {period} ps, so it must be simulated afresh"]


def result_values(result):
    """The delays of a fresh run keyed as in a delays file, in ps."""
    values = {}
    for figure in FIGURES:
        for edge in EDGES:
            wave = result[figure][edge]
            values[(edge, figure, "path")] = wave["path"] / PS
            for number, delay in enumerate(wave["stages"], 1):
                values[(edge, figure, str(number))] = delay / PS
    return values


def fresh_problems(delays, result):
    """Every committed delay that a fresh run does not repeat within 0.1 %."""
    problems = []
    fresh = result_values(result)
    for key, committed in delays.values.items():
        value = fresh[key]
        if abs(value - committed) > AGREEMENT * committed:
            problems.append(f"{delays.path}:{delays.lines[key]}: {' '.join(key)} reads {committed:.6g} ps, the fresh "
                            f"run gives {value:.6g} ps ({100 * (value - committed) / committed:+.3f} %, past "
                            f"{100 * AGREEMENT:g} %)")
    return problems


# the gate

@dataclass(frozen=True)
class Verdict:
    edge: str
    model: float
    gated: float
    rest: float

    @property
    def error(self):
        return (self.model - self.gated) / self.gated

    @property
    def rest_error(self):
        return (self.model - self.rest) / self.rest

    @property
    def passes(self):
        return abs(self.error) <= BOUND


def judge(plans, delays):
    return [Verdict(edge, model_delay(plans, edge), delays.values[(edge, "gated", "path")],
                    delays.values[(edge, "rest", "path")]) for edge in EDGES]


def stage_picture(plans, delays, edge):
    """Per stage, on the gated wave of one path edge: (g * h + p) * tau against the measured stage delay."""
    lines = []
    for number, (plan, stage_edge) in enumerate(zip(plans, stage_edges(len(plans), edge)), 1):
        modelled = plan.delay(stage_edge)
        measured = delays.values[(edge, "gated", str(number))]
        lines.append(f"    stage {number} {plan.stage.cell} {plan.stage.pin} when {plan.stage.when or '-'} "
                     f"{stage_edge}: h = {plan.h[stage_edge]:.3f}, g * h = {plan.effort(stage_edge):.3f}, "
                     f"T0 + T1 * h = {modelled:.2f} ps, stage {measured:.2f} ps "
                     f"({100 * (modelled - measured) / measured:+.2f} %)")
    return lines


def effort_key(library, cell):
    """The pending row that lists a cell left out of the effort model."""
    return f"{EFFORT_KEY}{library}/{cell}"


def coverage_problems(cases, figures):
    """Per library, at least four chains that together use every released cell with a negative-unate arc."""
    problems = []
    for (library, corner), reference_figures in figures.items():
        chains = [case for case in cases if (case.library, case.corner) == (library, corner)]
        if len(chains) < CHAINS_PER_LIBRARY:
            problems.append(f"{library} at {corner}: {len(chains)} chains, fewer than {CHAINS_PER_LIBRARY}")
        used = {stage.cell for case in chains for stage in case.stages}
        unused = [cell for cell in reference_figures.inverting_cells() if cell not in used]
        if unused:
            problems.append(f"{library} at {corner}: no chain uses {', '.join(unused)}")
    return problems


# simulation

def chain_job(case, root, build):
    folder = Path(build).resolve() / "playback" / case.corner / case.name
    command = workers.accord_command("chain-worker", "--case", str(case.path.resolve()), "--root",
                                     str(Path(root).resolve()), "--folder", str(folder))
    return workers.Job(name=f"chain {case.name}", command=command, folder=folder, outputs=(RESULT,))


def chain_worker(case_path, root, folder):
    from .chain import simulate

    folder = Path(folder)

    def measure_and_write():
        case = read_case(case_path)
        figures = Reference(root, case.corner, case.library)
        plans = stage_plans(case, figures)
        check_efforts(case, plans, driver_plan(case, figures, plans))
        expected = max(model_delay(plans, edge) for edge in EDGES) * PS
        result = simulate(case.name, case.library, case.corner, case.stages, chain_period(plans) * PS, expected,
                          driver_copies=case.driver_copies)
        reference.write_atomic(folder / RESULT, json.dumps(result))

    return workers.work(folder, (RESULT,), measure_and_write)


def simulate_cases(cases, root, build, jobs, since):
    found = workers.json_results([chain_job(case, root, build) for case in cases], jobs, since, RESULT, PlaybackError)
    return {case.name: result for case, result in zip(cases, found)}


# the command

def playback(root, names, simulate=False, write=False, build="build", jobs=1, stages=False, command="accord playback"):
    """Recompute the gate of every chain from the committed tables and delays; with simulate, run them afresh."""
    since = time.time()
    if write and not simulate:
        raise PlaybackError("--write takes the delays of a fresh run, so it needs --simulate")
    cases = [read_case(path) for path in chain_files(root, CASES, names, PlaybackError, "chain cases")]
    seen = {}
    for case in cases:
        if case.name in seen:
            raise PlaybackError(f"{case.path}: a second case named {case.name}, first {seen[case.name]}")
        seen[case.name] = case.path
    figures, plans = {}, {}
    for case in cases:
        key = (case.library, case.corner)
        if key not in figures:
            figures[key] = Reference(root, case.corner, case.library)
        plans[case.name] = stage_plans(case, figures[key])
        check_efforts(case, plans[case.name], driver_plan(case, figures[key], plans[case.name]))

    problems = []
    committed = {}
    if not write:
        committed = {case.name: read_delays(case, root) for case in cases}
    if simulate:
        commit = reference.commit() if write else None
        workers.check_libngspice()
        results = simulate_cases(cases, root, build, jobs, since)
        for case in cases:
            result = results[case.name]
            costs = result["costs"]
            print(f"{case.name}: simulated in {costs['total']:.1f} s (deck load {costs['load']:.1f} s, four edges "
                  f"{costs['steady']:.1f} s, one edge {costs['rest']:.1f} s, {result['points']} time points)")
            if write:
                path = case.delays_path()
                reference.write_atomic(path, delays_text(case, result, command, commit))
                print(f"wrote {path}")
                committed[case.name] = read_delays(case, root)
            else:
                found = fresh_problems(committed[case.name], result)
                problems += found
                print(f"{case.name}: {len(committed[case.name].values) - len(found)} of "
                      f"{len(committed[case.name].values)} committed delays repeated within {100 * AGREEMENT:g} %")

    pending = published.pending_keys(Path(root) / published.PENDING)
    left_out = {}
    passed = 0
    for case in cases:
        problems += committed[case.name].problems
        problems += period_problems(committed[case.name], plans[case.name])
        verdicts = judge(plans[case.name], committed[case.name])
        missed = [verdict for verdict in verdicts if not verdict.passes]
        passed += not missed
        print(f"{case.name} ({case.library}, {len(case.stages)} stages: {case.describe()}):")
        for verdict in verdicts:
            print(f"  {verdict.edge}: model {verdict.model:.2f} ps, gated {verdict.gated:.2f} ps "
                  f"({100 * verdict.error:+.2f} %{'' if verdict.passes else ', past the bound'}), first from DC "
                  f"{verdict.rest:.2f} ps ({100 * verdict.rest_error:+.2f} %, reported)")
            if stages or not verdict.passes:
                print("\n".join(stage_picture(plans[case.name], committed[case.name], verdict.edge)))
        for verdict in missed:
            cells = list(dict.fromkeys(stage.cell for stage in case.stages))
            unlisted = [cell for cell in cells if effort_key(case.library, cell) not in pending]
            if unlisted:
                problems.append(f"{case.path}: {case.name} ({case.describe()}) {verdict.edge}: model "
                                f"{verdict.model:.2f} ps against {verdict.gated:.2f} ps, {100 * verdict.error:+.2f} %, "
                                f"past {100 * BOUND:g} %, and {', '.join(unlisted)} not listed as "
                                f"{effort_key(case.library, unlisted[0])} in {published.PENDING}")
            for cell in cells:
                left_out.setdefault(effort_key(case.library, cell), []).append(
                    f"{case.name} {verdict.edge} {100 * verdict.error:+.2f} %")
    if not names:
        for corner in dict.fromkeys(case.corner for case in cases):
            for library in kits.LIBRARIES:
                if (library, corner) not in figures:
                    figures[(library, corner)] = Reference(root, corner, library)
        problems += coverage_problems(cases, figures)
        libraries = {case.library for case in cases}
        problems += [f"{published.PENDING}: {key} is listed, but no chain that uses it misses the bound"
                     for key in sorted(pending) if key.startswith(EFFORT_KEY) and key not in left_out
                     and key.removeprefix(EFFORT_KEY).split("/")[0] in libraries]
    for key, errors in sorted(left_out.items()):
        print(f"left out of the effort model: {key.removeprefix(EFFORT_KEY)} ({'; '.join(dict.fromkeys(errors))})")
    for problem in problems:
        print(f"accord: {problem}", file=sys.stderr)
    print(f"effort playback: {passed} of {len(cases)} chains within {100 * BOUND:g} % on both edges, "
          f"{len(problems)} problems")
    return 1 if problems else 0


def design(root, library, corner, specifications):
    """A chain's stages with the least copies from the committed reference data, or the stages that have none."""
    library = kits.library(library).name
    corner = kits.corner(corner).name
    stages = []
    for text in specifications:
        parts = text.split(":")
        if len(parts) not in (2, 3) or not all(parts[:2]):
            raise PlaybackError(f"stage {text!r} is not CELL:PIN or CELL:PIN:WHEN")
        stages.append(ChainStage(cell=parts[0], pin=parts[1], when=parts[2] if len(parts) == 3 else "", copies=0))
    low, high = STAGE_COUNT
    if not low <= len(stages) <= high:
        raise PlaybackError(f"{len(stages)} stages, a chain has {low} to {high}")
    figures = Reference(root, corner, library)
    arcs = [figures.arc(stage.cell, stage.pin, stage.when) for stage in stages]
    designed, failures = [], []
    for number, (stage, arc) in enumerate(zip(stages, arcs)):
        last = number + 1 == len(stages)
        ratio = None if last else ratios(arc, arcs[number + 1])
        g = {edge: arc.efforts[edge].g for edge in EDGES}
        copies = least_copies(g, ratio, last)
        if copies is None:
            shown = ", ".join(f"{edge} g = {g[edge]:.3f}" + ("" if last else f", C ratio {ratio[edge]:.3f}")
                              for edge in EDGES)
            failures.append(f"stage {number + 1} ({stage.cell} {stage.pin}): no count of copies puts g * h of both "
                            f"edges between {EFFORT_RANGE[0]:g} and {EFFORT_RANGE[1]:g} ({shown})")
            continue
        designed.append(ChainStage(stage.cell, stage.pin, stage.when, copies))
    driver = figures.arc(reference.INVERTER, "A", "")
    driver_copies = least_copies({edge: driver.efforts[edge].g for edge in EDGES}, ratios(driver, arcs[0]))
    if driver_copies is None:
        failures.append(f"the driving {reference.INVERTER}: no count of copies of stage 1 ({stages[0].cell} "
                        f"{stages[0].pin}) puts its g * h between {EFFORT_RANGE[0]:g} and {EFFORT_RANGE[1]:g}")
    return library, corner, designed, driver_copies, failures
