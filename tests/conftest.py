from pathlib import Path

import pytest

from addunit import design as design_module
from addunit.cells import comparator

CASES = Path(__file__).parent / "cases"
DESIGN = Path(__file__).parents[1] / "designs" / "tiq_flash4.toml"


@pytest.fixture(scope="session")
def comparator_files(tmp_path_factory):
    """The 15 comparators of the project's sizing table, one GDS each."""
    return comparator.write_all(design_module.load(DESIGN), tmp_path_factory.mktemp("comparators"))


@pytest.fixture(scope="module", params=("project", "unit", "minimum"))
def design(request):
    """The project's design, and the test design with either second stage, for the drawn cells."""
    if request.param == "project":
        return design_module.load(DESIGN)
    loaded = design_module.load(CASES / "design_ok.toml")
    return loaded.with_units(loaded.units["nfet"], loaded.units["pfet"], request.param)


@pytest.fixture
def level_ports():
    """Port lists of the extracted bank and gain stage, in the order that extraction writes them."""
    taps = [f"c{k}" for k in range(1, 16)]
    return {"tiq_bank": " ".join(["vin"] + taps + ["vdd", "vss"]),
            "gain_stage": " ".join(taps + [f"t{k}" for k in range(1, 16)] + ["vdd", "vss"])}


@pytest.fixture
def netlists(tmp_path, level_ports):
    """Empty bank and gain stage subcircuits with those ports, one netlist each."""
    paths = []
    for name, ports in level_ports.items():
        path = tmp_path / f"{name}.spice"
        path.write_text(f"* {name}\n.subckt {name} {ports}\n.ends {name}\n")
        paths.append(str(path))
    return paths
