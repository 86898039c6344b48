from pathlib import Path

import pytest

from addunit import design as design_module
from addunit.cells import comparator

DESIGN = Path(__file__).parents[1] / "designs" / "tiq_flash4.toml"


@pytest.fixture(scope="session")
def comparator_files(tmp_path_factory):
    """The 15 comparators of the project's sizing table, one GDS each."""
    return comparator.write_all(design_module.load(DESIGN), tmp_path_factory.mktemp("comparators"))
