import math
import os
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

from addunit.layers import MAGIC_RULES, RULES, gate_pitch

KLAYOUT_DECK = "sky130A/libs.tech/klayout/drc/sky130A.lydrc"
MAGIC_TECH = "sky130A/libs.tech/magic/sky130A.tech"
TOLERANCE = 1e-9

OUTPUT = re.compile(r'^(.*)\.output\(\s*"([^"]+)"')
ASSIGNMENT = re.compile(r"^(\w+)\s*=(?!=)(.*)$")
STRING = re.compile(r'"[^"]*"')
# layer and datatype pairs, not distances
LAYER_READ = re.compile(r"\b(?:input|polygons)\([^)]*\)")
DATABASE_UNITS = re.compile(r"\d+\.dbu\b")
NUMBER = re.compile(r"(?<!\w)\d+(?:\.\d+)?")
IDENTIFIER = re.compile(r"\b[A-Za-z_]\w*")

MAGIC_RULE = re.compile(r'^\s*(\S.*?)"[^"]*\(([^()"]+)\)\s*"\s*$')
MAGIC_SECTION = re.compile(r"^drc\s*$(.*?)^end\s*$", re.M | re.S)
MAGIC_DRC_SCALE = re.compile(r"^\s*scalefactor\s+(\d+)\s*$", re.M)
MAGIC_GRID_SCALE = re.compile(r"^\s*scalefactor\s+(\d+)\s+nanometers\b", re.M)


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set: the rule tests read the kit's DRC decks", pytrace=False)
    path = Path(root) / relative
    if not path.is_file():
        pytest.fail(f"{path} is missing: the rule tests read it", pytrace=False)
    return path


def read_deck(path):
    return ElementTree.parse(path).getroot().findtext("text")


def expression_numbers(code, helpers):
    code = DATABASE_UNITS.sub("", LAYER_READ.sub("", STRING.sub('""', code)))
    numbers = {float(number) for number in NUMBER.findall(code)}
    for name in IDENTIFIER.findall(code):
        numbers |= helpers.get(name, set())
    return numbers


def klayout_checks(text):
    """Rule name to the numbers of each check that outputs it, helpers included."""
    helpers = {}
    checks = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("#"):
            continue
        output = OUTPUT.match(line)
        if output:
            expression, name = output.groups()
            checks.setdefault(name, []).append(expression_numbers(expression, helpers))
            continue
        assignment = ASSIGNMENT.match(STRING.sub('""', line).split("#")[0])
        if assignment:
            name, code = assignment.groups()
            helpers[name] = expression_numbers(code, helpers)
    return checks


def magic_unit(text):
    """Micrometres per unit of a distance in the drc section."""
    grid = MAGIC_GRID_SCALE.search(text)
    section = MAGIC_SECTION.search(text)
    drc = MAGIC_DRC_SCALE.search(section.group(1)) if section else None
    if not grid or not drc:
        raise ValueError("no cifoutput or drc scalefactor in the Magic tech file")
    return int(grid.group(1)) / int(drc.group(1)) / 1000


def magic_checks(text):
    """Rule name to the distances, in um, of each rule line whose message ends in (NAME)."""
    unit = magic_unit(text)
    section = MAGIC_SECTION.search(text).group(1).replace("\\\n", " ")
    checks = {}
    for line in section.splitlines():
        rule = MAGIC_RULE.match(line)
        if rule and not line.lstrip().startswith("#"):
            head, name = rule.groups()
            keyword, *tokens = head.split()
            numbers = [int(token) * unit for token in tokens if token.isdigit()]
            if keyword == "area" and numbers:
                numbers[0] *= unit  # minimum area, in units squared
            checks.setdefault(name, []).append(set(numbers))
    return checks


def verdict(name, value, checks):
    if name not in checks:
        return "missing"
    for numbers in checks[name]:
        if any(math.isclose(value, number, rel_tol=0, abs_tol=TOLERANCE) for number in numbers):
            return None
    return "different"


def found(name, checks):
    return sorted(set().union(*checks.get(name, [set()])))


# real kit

@pytest.mark.parametrize("name", sorted(RULES))
def test_rule_matches_klayout_deck(name):
    checks = klayout_checks(read_deck(kit_file(KLAYOUT_DECK)))
    result = verdict(name, RULES[name], checks)
    assert result is None, (
        f"{name} = {RULES[name]} is {result} in {KLAYOUT_DECK}; its checks carry {found(name, checks)}"
    )


@pytest.mark.parametrize("name", sorted(MAGIC_RULES))
def test_rule_matches_magic_tech(name):
    checks = magic_checks(kit_file(MAGIC_TECH).read_text())
    result = verdict(name, MAGIC_RULES[name], checks)
    assert result is None, (
        f"{name} = {MAGIC_RULES[name]} is {result} in {MAGIC_TECH}; its rules carry {found(name, checks)}"
    )


def test_gate_pitch():
    assert math.isclose(gate_pitch(1.0), 1.28, abs_tol=TOLERANCE)
    assert math.isclose(gate_pitch(0.35), 0.63, abs_tol=TOLERANCE)


def test_klayout_parser_on_real_deck():
    checks = klayout_checks(read_deck(kit_file(KLAYOUT_DECK)))
    assert verdict("nokit.1", 0.21, checks) == "missing"
    assert verdict("poly.2", 0.2, checks) == "different"
    assert verdict("poly.2", 0.21, checks) is None
    assert verdict("licon.7", 0.12, checks) is None
    assert verdict("li.6", 0.0561, checks) is None
    assert verdict("difftap.7", 0.13, checks) is None
    assert verdict("licon.5", 0.05, checks) == "different"


def test_magic_parser_on_real_tech():
    text = kit_file(MAGIC_TECH).read_text()
    checks = magic_checks(text)
    assert math.isclose(magic_unit(text), 0.001, abs_tol=TOLERANCE)
    assert verdict("licon.5a", 0.04, checks) is None
    assert verdict("poly.2", 0.21, checks) is None
    assert verdict("li.6", 0.0561, checks) is None
    assert verdict("nokit.1", 0.06, checks) == "missing"
    assert verdict("licon.5c", 0.04, checks) == "different"


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pytest.fail.Exception, match="PDK_ROOT is not set"):
        kit_file(KLAYOUT_DECK)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="is missing"):
        kit_file(MAGIC_TECH)


# inline snippets

KLAYOUT_SNIPPET = """
diff = input(65, 20)
tap = polygons(65, 44)
poly = polygons(66, 20)
poly.isolated(0.2, euclidian).output("poly.2", "poly.2 : min. poly spacing : 0.21um")
diff.width(0.15, euclidian).output("difftap.1", "difftap.1 : min. difftap width : 0.15um")
#poly.width(0.15, euclidian).output("poly.1a", "poly.1a : min. poly width : 0.15um")
tap.edges.not_interacting(diff.edges).separation(diff.edges, 0.13, euclidian).output("difftap.7", "x")
diff.edges.not_interacting(tap.edges).separation(tap.edges, 0.14, euclidian).output("difftap.7", "x")
li.with_area(0..0.0561).output("li.6", "li.6 : min. li area : 0.0561um²")
if backend_flow = AL
  licon_edges_with_less_enclosure_tap = tap.enclosing(licon, 0.12, projection).second_edges
  opposite1 = (licon.edges - licon_edges_with_less_enclosure_tap).width(0.17 + 1.dbu, projection).polygons
  licon.not_interacting(opposite1).output("licon.7", "licon.7 : one of 2 opposite edges : 0.12um")
end
"""


def test_klayout_parser_reads_expression_not_message():
    checks = klayout_checks(KLAYOUT_SNIPPET)
    assert verdict("poly.2", 0.21, checks) == "different"
    assert verdict("poly.2", 0.2, checks) is None


def test_klayout_parser_reports_missing_rule():
    checks = klayout_checks(KLAYOUT_SNIPPET)
    assert verdict("nokit.1", 0.15, checks) == "missing"
    assert verdict("poly.1a", 0.15, checks) == "missing"


def test_klayout_parser_ignores_layer_numbers_and_database_units():
    checks = klayout_checks(KLAYOUT_SNIPPET)
    assert verdict("difftap.1", 65, checks) == "different"
    assert verdict("difftap.1", 20, checks) == "different"
    assert verdict("licon.7", 1, checks) == "different"


def test_klayout_parser_accepts_any_check_of_a_rule():
    checks = klayout_checks(KLAYOUT_SNIPPET)
    assert verdict("difftap.7", 0.13, checks) is None
    assert verdict("difftap.7", 0.14, checks) is None
    assert verdict("difftap.7", 0.15, checks) == "different"


def test_klayout_parser_reads_ranges_and_helpers():
    checks = klayout_checks(KLAYOUT_SNIPPET)
    assert verdict("li.6", 0.0561, checks) is None
    assert verdict("licon.7", 0.12, checks) is None
    assert verdict("licon.7", 0.13, checks) == "different"


MAGIC_SNIPPET = """
cifoutput
style gdsii
 scalefactor 10  nanometers
end

drc
 style drc variants (fast),(full),(routing)
 scalefactor 10
 spacing allpoly,polyfill allpoly,polyfill 210 touching_ok "poly spacing < %d (poly.2)"
 surround pdc/a *pdiff,pfet,scpfet \\
	 60 directional \\
	"P-diffusion overlap of P-diffusion contact < %d in one direction (licon.5c)"
 area allli,*obsli 56100 170 "Local interconnect minimum area < %a (li.6)"
# surround ndc/a *ndiff 70 directional "N-diffusion overlap < %d (licon.5d)"
end
"""


def test_magic_parser_scales_and_joins_lines():
    checks = magic_checks(MAGIC_SNIPPET)
    assert verdict("poly.2", 0.21, checks) is None
    assert verdict("poly.2", 210, checks) == "different"
    assert verdict("licon.5c", 0.06, checks) is None
    assert verdict("licon.5c", 0.04, checks) == "different"


def test_magic_parser_scales_area_by_units_squared():
    checks = magic_checks(MAGIC_SNIPPET)
    assert verdict("li.6", 0.0561, checks) is None
    assert verdict("li.6", 0.17, checks) is None
    assert verdict("li.6", 56.1, checks) == "different"


def test_magic_parser_reports_missing_rule():
    checks = magic_checks(MAGIC_SNIPPET)
    assert verdict("nokit.1", 0.06, checks) == "missing"
    assert verdict("licon.5d", 0.07, checks) == "missing"


def test_magic_parser_needs_scalefactors():
    with pytest.raises(ValueError, match="scalefactor"):
        magic_unit(MAGIC_SNIPPET.replace("scalefactor", "grid"))
