import subprocess
import tomllib
from pathlib import Path

from addunit import design as design_module

ROOT = Path(__file__).parent.parent


def config(name):
    return tomllib.loads((ROOT / "signoff" / name).read_text())


def test_signoff_lists_the_cells_of_the_sizing_table_and_the_blocks_behind_them():
    design = design_module.load(ROOT / "designs" / "tiq_flash4.toml")
    cells = design.comparator_cells() + [design_module.BANK, design_module.GAIN_STAGE, design_module.LATCH,
                                         design_module.ONEHOT, design_module.ROM, design_module.TOP]
    assert config("tiq_flash4.toml")["library"]["cells"] == cells


def test_study_extracts_the_bounding_comparators():
    design = design_module.load(ROOT / "designs" / "tiq_flash4.toml")
    names = [design_module.comparator_name(*pair) for pair in design.study["bounding"]]
    assert config("unit_study.toml")["library"]["cells"] == names


def test_every_fault_patch_applies_to_the_tree_without_fuzz():
    patches = [fault["patch"] for fault in config("tiq_flash4.toml")["fault"] if "patch" in fault]
    assert patches
    for patch in sorted(set(patches)):
        result = subprocess.run(["git", "apply", "--check", patch], cwd=ROOT, capture_output=True, text=True)
        assert result.returncode == 0, f"{patch}: {result.stderr.strip()}"
