import re
import subprocess
import sys
from pathlib import Path

import pytest

from addunit.checks import gray_code
from addunit.checks.gray_code import RomError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
SCHEMATIC = CASES / "gray_rom_schematic.spice"
EXTRACTED = CASES / "gray_rom_extracted.spice"
NETLISTS = [SCHEMATIC, EXTRACTED]
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


# NETLIST EDITS

def edited(folder, source, change):
    """A copy of source in folder with change applied to each device line's fields; change
    returns the lines that replace it."""
    lines = []
    for line in source.read_text().splitlines():
        if line.startswith("X"):
            lines += [" ".join(fields) for fields in change(line.split())]
        else:
            lines.append(line)
    path = folder / source.name
    path.write_text("\n".join(lines) + "\n")
    return path


def replaced(folder, source, old, new):
    path = folder / source.name
    path.write_text(source.read_text().replace(old, new))
    return path


def is_pulldown(fields, k, j):
    return fields[2] == f"w{k}" and f"bl{j}" in (fields[1], fields[3])


def on_bit_line(fields, old, new):
    return [new if field == old else field for field in fields]


def moved(fields):
    return [on_bit_line(fields, "bl0", "bl1") if is_pulldown(fields, 1, 0) else fields]


def missing(fields):
    return [] if is_pulldown(fields, 9, 3) else [fields]


def extra(fields):
    if is_pulldown(fields, 2, 0):
        return [fields, ["Xextra"] + on_bit_line(fields[1:], "bl0", "bl2")]
    return [fields]


def swapped(fields):
    exchange = {"w3": "w4", "w4": "w3"}
    return [fields[:2] + [exchange.get(fields[2], fields[2])] + fields[3:]]


def added(folder, source, line):
    """A copy of source with one more device line just after the .subckt line."""
    text = re.sub(r"(\.subckt gray_rom [^\n]*\n)", lambda match: match.group(1) + line + "\n",
                  source.read_text())
    path = folder / source.name
    path.write_text(text)
    return path


def wrong_counts(error):
    return {int(count): word for count, word in re.findall(r"count (\d+) reads (\d{4})", str(error))}


def run(capsys, *paths):
    status = gray_code.main([str(path) for path in paths])
    captured = capsys.readouterr()
    return status, captured.out.splitlines(), captured.err.splitlines()


# REFERENCES

def test_equations_give_table_2_decoded():
    for count in range(16):
        assert gray_code.thermometer(count) == [1] * count + [0] * (15 - count)
        assert gray_code.binary(gray_code.TABLE_2[count]) == gray_code.encoder(count) == count


def test_table_2_neighbours_differ_in_one_bit():
    words = [gray_code.TABLE_2[count] for count in range(16)]
    assert len(set(words)) == 16
    for lower, upper in zip(words, words[1:]):
        assert sum(a != b for a, b in zip(lower, upper)) == 1


# COMMITTED NETLISTS

@pytest.mark.parametrize("path", NETLISTS, ids=["schematic", "extracted"])
def test_committed_netlist_passes(path):
    found = gray_code.check(path)
    assert len(found) == 32
    assert found == gray_code.pulldowns(SCHEMATIC)


# WRONG PULL-DOWNS

@pytest.mark.parametrize("change, counts", [
    (moved, {1: "0010"}),
    (missing, {9: "0101"}),
    (extra, {2: "0111"}),
    (swapped, {3: "0110", 4: "0010"}),
], ids=["moved", "missing", "extra", "swapped"])
@pytest.mark.parametrize("source", NETLISTS, ids=["schematic", "extracted"])
def test_wrong_pulldowns_fail(tmp_path, source, change, counts):
    path = edited(tmp_path, source, change)
    with pytest.raises(RomError) as raised:
        gray_code.check(path)
    assert wrong_counts(raised.value) == counts
    assert all(line.startswith(f"{path}: count ") for line in raised.value.lines)


@pytest.mark.parametrize("line, message", [
    (f"Xbad bl3 w7 f3 vdd {PFET} L=0.15 W=0.42", "pfet Xbad has its gate on w7"),
    (f"Xbad bl0 w7 bl1 vss {NFET} L=0.15 W=0.42", "nfet Xbad on w7 joins bit lines bl0 and bl1"),
    (f"Xbad f0 w7 vss vss {NFET} L=0.15 W=0.42", "nfet Xbad on w7 touches no bit line (f0, vss)"),
], ids=["pfet", "two bit lines", "no bit line"])
def test_wrong_word_line_devices_fail(tmp_path, line, message):
    path = added(tmp_path, SCHEMATIC, line)
    with pytest.raises(RomError) as raised:
        gray_code.pulldowns(path)
    assert raised.value.lines == [f"{path}:3: {message}"]


# NETLISTS THAT CANNOT BE READ

def test_missing_file_fails(tmp_path):
    with pytest.raises(RomError, match=f"^{re.escape(str(tmp_path))}/absent.spice: no such file$"):
        gray_code.pulldowns(tmp_path / "absent.spice")


def test_unparsable_device_line_fails(tmp_path):
    path = edited(tmp_path, EXTRACTED,
                  lambda fields: [fields[:3] if is_pulldown(fields, 5, 0) else fields])
    with pytest.raises(RomError) as raised:
        gray_code.pulldowns(path)
    [line] = raised.value.lines
    assert re.match(rf"{re.escape(str(path))}:\d+: unparsable device line, expected name, drain, "
                    r"gate, source, body, model and name=value parameters: X\d+ ", line)


def test_no_subckt_line_fails(tmp_path):
    path = replaced(tmp_path, SCHEMATIC, ".subckt gray_rom ", ".subckt gray_rom_old ")
    with pytest.raises(RomError, match=r": no \.subckt gray_rom line \(subcircuits: gray_rom_old\)$"):
        gray_code.pulldowns(path)


def test_unlabelled_bit_line_fails(tmp_path):
    path = replaced(tmp_path, EXTRACTED, "bl2", "a_530_112#")
    with pytest.raises(RomError) as raised:
        gray_code.pulldowns(path)
    lines = raised.value.lines
    assert lines[0] == f"{path}: bl2 is on no device (bit line without its label)"
    assert len(lines) == 9 and all(" touches no bit line " in line for line in lines[1:])


def test_truncated_netlist_fails(tmp_path):
    path = replaced(tmp_path, EXTRACTED, ".ends gray_rom", "")
    with pytest.raises(RomError, match=r": no \.ends after \.subckt gray_rom$"):
        gray_code.pulldowns(path)


# COMMAND LINE

def test_command_line_passes():
    result = subprocess.run([sys.executable, "-m", "addunit.checks.gray_code", str(SCHEMATIC),
                             str(EXTRACTED)], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        f"{path}: 32 pull-downs, counts 0 to 15 match Table 2 and the encoder equations"
        for path in NETLISTS]
    assert result.stderr == ""


def test_differing_maps_fail(tmp_path, capsys):
    schematic = edited(tmp_path, SCHEMATIC, swapped)
    status, lines, errors = run(capsys, schematic, EXTRACTED)
    assert status == 1
    assert lines[0] == f"{schematic}: 32 pull-downs, counts 3, 4 wrong, FAIL"
    assert lines[1].startswith(f"{EXTRACTED}: 32 pull-downs, counts 0 to 15 match")
    assert errors[-2:] == [f"error: pull-downs in {schematic} alone: w3 on bl2",
                           f"error: pull-downs in {EXTRACTED} alone: w4 on bl2"]


def test_both_files_are_reported_when_the_first_fails(tmp_path, capsys):
    status, lines, errors = run(capsys, tmp_path / "absent.spice", EXTRACTED)
    assert status == 1
    assert lines[0] == f"{tmp_path}/absent.spice: not read, FAIL"
    assert lines[1].startswith(f"{EXTRACTED}: 32 pull-downs, counts 0 to 15 match")
    assert errors == [f"error: {tmp_path}/absent.spice: no such file"]


def test_usage_error_exits_2(capsys):
    with pytest.raises(SystemExit) as raised:
        gray_code.main([str(SCHEMATIC)])
    assert raised.value.code == 2
    assert "the following arguments are required: extracted" in capsys.readouterr().err
