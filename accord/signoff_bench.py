import dataclasses
import os
import re
from pathlib import Path

from . import catalogue, kits, netlists
from .characterise import measure_cell
from .deck import included_source
from .fitting import FIT_FANOUTS
from .reference import reference_rows
from .simulator import NgSpice


def figure_name(row):
    when = re.sub(r"[^A-Za-z0-9]+", "_", row["when"].replace("!", "n")).strip("_")
    return "_".join(part for part in (row["pin"], when, row["edge"]) if part)


def same_devices(ours, theirs):
    """Device lists agree in nodes, model and size, whatever the device names."""

    def shape(subckt):
        return sorted((device.drain, device.gate, device.source, device.bulk, device.model,
                       round(device.w, 6), round(device.l, 6), device.m, device.mult) for device in subckt.devices)

    return ours.ports == theirs.ports and shape(ours) == shape(theirs)


def _subckt_from(path, cell_name):
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell_name)}\s.*?^\.ends\b[^\n]*", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise netlists.NetlistError(f"cell {cell_name} is not in {path}")
    return netlists.parse_subckt(match.group(0), path, cdl=False)


def fanout3_bench(cell_name, environment):
    """Rings at fanouts 1, 2 and 4 and the fanout-3 chain on signoff's own header and netlist."""
    try:
        header = environment["SIGNOFF_HEADER"]
        netlist = environment["SIGNOFF_NETLIST"]
        corner_name = environment["SIGNOFF_CORNER"]
        vdd = float(environment["SIGNOFF_VDD"])
        folder = environment["SIGNOFF_DIR"]
    except (KeyError, ValueError) as error:
        raise kits.KitError(f"the fanout-3 bench runs under signoff, which sets SIGNOFF_*: {error}") from error
    library = next((name for name in ("sky130_fd_sc_hdll", "sky130_fd_sc_hd") if cell_name.startswith(name + "__")), None)
    if library is None:
        raise kits.KitError(f"cell {cell_name} belongs to no characterised library")
    corner = kits.corner(corner_name)
    if abs(corner.vdd - vdd) > 1e-9:
        raise kits.KitError(f"signoff runs {corner_name} at {vdd} V, the corner table says {corner.vdd} V")

    cell = catalogue.load(library, corner_name, cell_name)
    theirs = _subckt_from(netlist, cell.full_name)
    print(f"netlist_match = {1 if same_devices(cell.subckt, theirs) else 0}")

    os.chdir(folder)
    spice = NgSpice(label=cell.full_name)
    source = included_source(header, netlist)
    bench_cell = dataclasses.replace(cell, subckt=theirs)
    raw = measure_cell(spice, bench_cell, corner, source, fanouts=FIT_FANOUTS, step=False)
    for row in reference_rows(raw):
        name = figure_name(row)
        print(f"{name}_t0_ps = {row['t0_ps']:.4f}")
        print(f"{name}_t1_ps = {row['t1_ps']:.4f}")
        print(f"{name}_fo3_predicted_ps = {row['fo3_predicted_ps']:.4f}")
        print(f"{name}_fo3_stage_ps = {row['fo3_stage_ps']:.4f}")
        print(f"{name}_fo3_ratio = {row['fo3_ratio']:.4f}")
        print(f"{name}_fo3_rest_ps = {row['fo3_rest_ps']:.4f}")
        print(f"{name}_fo3_rest_ratio = {row['fo3_rest_ratio']:.4f}")
        for fanout in FIT_FANOUTS:
            print(f"{name}_tpd_fo{fanout}_ps = {row[f'tpd_fo{fanout}_ps']:.4f}")
            print(f"{name}_ceff_fo{fanout}_ff = {row[f'ceff_fo{fanout}_ff']:.4f}")
    print(f"model_loads = {spice.model_loads}")
    return 0
