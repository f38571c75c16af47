from dataclasses import dataclass

from accord import kits, logic, netlists
from accord.kits import KitError


@dataclass(frozen=True)
class Cell:
    library: kits.Library
    corner: kits.Corner
    name: str
    full_name: str
    inputs: list[str]
    output: str
    function: str
    area: float
    subckt: netlists.Subckt
    arcs: list[logic.Arc]


def load(library_name: "str | kits.Library", corner_name: str, cell_name: str) -> Cell:
    library = kits.library(library_name)
    corner = kits.corner(corner_name)
    liberty = kits.read_cell(library, corner.name, cell_name)

    if len(liberty.outputs) != 1:
        raise KitError(
            f"cell {liberty.name} has outputs {liberty.outputs} in {library.liberty_path(corner.name)}, "
            "but only single-output cells are characterised"
        )
    output = liberty.outputs[0]
    if output not in liberty.functions:
        raise KitError(f"output {output} of cell {liberty.name} has no function in {library.liberty_path(corner.name)}")
    function = liberty.functions[output]

    subckt = netlists.read_cell(library, liberty.name)
    missing = [pin for pin in [*liberty.inputs, output] if pin not in subckt.ports]
    if missing:
        raise KitError(
            f"cell {liberty.name}: Liberty pins {[*liberty.inputs, output]} are not all among "
            f"subcircuit ports {subckt.ports} (missing {', '.join(missing)})"
        )

    return Cell(
        library=library,
        corner=corner,
        name=liberty.name.removeprefix(library.name + "__"),
        full_name=liberty.name,
        inputs=list(liberty.inputs),
        output=output,
        function=function,
        area=liberty.area,
        subckt=subckt,
        arcs=logic.arcs(function, liberty.inputs, output),
    )
