import argparse
import re
import sys
from pathlib import Path

from ..netlist import MODEL

CELL = "gray_rom"
COUNTS = range(16)
BITS = 4
THERMOMETER_BITS = 15
KINDS = {model: kind for kind, model in MODEL.items()}
WORD_LINE = re.compile(r"w([1-9]|1[0-5])")
BIT_LINE = re.compile(r"bl([0-3])")
PARAMETER = re.compile(r"[^=]+=[^=]+")

# Words d3 d2 d1 d0 of 'CMOS Flash A/D Converter Based on the Quantization of the Threshold
# Voltage', Table 2, typed from the document. Its column k is the count less one.
TABLE_2 = {
    15: "1000",
    14: "1001",
    13: "1011",
    12: "1010",
    11: "1110",
    10: "1111",
    9: "1101",
    8: "1100",
    7: "0100",
    6: "0101",
    5: "0111",
    4: "0110",
    3: "0010",
    2: "0011",
    1: "0001",
    0: "0000",      # no word line selected
}


class RomError(Exception):
    """The netlist cannot be read, or its ROM gives the wrong words."""

    def __init__(self, lines):
        self.lines = [lines] if isinstance(lines, str) else list(lines)
        super().__init__("\n".join(self.lines))


# REFERENCES

def thermometer(count):
    """I0 to I14, where Ii is comparator output t(i+1)."""
    return [int(index < count) for index in range(THERMOMETER_BITS)]


def encoder(count):
    """Binary count from the pseudo-logic AND-OR equations of 'Design of 876 MSPS, 2.5 V, 250 nm,
    4-Bit Flash ADC using Quantum Voltage Comparator and Pseudo Logic Encoder', section VI."""
    i = thermometer(count)
    bar = [1 - bit for bit in i]
    msb = i[7]
    bit1 = i[3] & bar[7] | i[11]
    bit0 = i[1] & bar[3] | i[5] & bar[7] | i[9] & bar[11] | i[13]
    lsb = (i[0] & bar[1] | i[2] & bar[3] | i[4] & bar[5] | i[6] & bar[7] | i[8] & bar[9]
           | i[10] & bar[11] | i[12] & bar[13] | i[14])
    return msb << 3 | bit1 << 2 | bit0 << 1 | lsb


def binary(word):
    """Value of a Gray word written d3 first: each binary bit is the one above it xor its own."""
    value = bit = 0
    for gray in word:
        bit ^= int(gray)
        value = value << 1 | bit
    return value


# NETLIST

def _statements(path, text):
    """(line number, fields) of every statement, with continuation lines joined."""
    statements = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        fields = re.sub(r"\s*=\s*", "=", stripped).split()
        if stripped.startswith("+"):
            if not statements:
                raise RomError(f"{path}:{number}: continuation line with nothing before it")
            statements[-1][1].extend(fields[1:] if fields[0] == "+" else [fields[0][1:]] + fields[1:])
        else:
            statements.append((number, fields))
    return statements


def _device(fields, where):
    """(name, drain, gate, source, kind) of one device line."""
    nodes = 0
    while nodes < len(fields) and "=" not in fields[nodes]:
        nodes += 1
    if nodes != 6 or not all(PARAMETER.fullmatch(field) for field in fields[nodes:]):
        raise RomError(f"{where}: unparsable device line, expected name, drain, gate, source, "
                       f"body, model and name=value parameters: {' '.join(fields)}")
    name, drain, gate, source, _, model = fields[:6]
    if model.lower() not in KINDS:
        raise RomError(f"{where}: {name} has model {model}, neither {' nor '.join(MODEL.values())}")
    return name, drain.lower(), gate.lower(), source.lower(), KINDS[model.lower()]


def _number(pattern, node):
    match = pattern.fullmatch(node)
    return int(match.group(1)) if match else None


def pulldowns(path):
    """The pull-downs (k, j) of the netlist's gray_rom: an nfet gated by wk with blj on its drain
    or source."""
    path = Path(path)
    if not path.exists():
        raise RomError(f"{path}: no such file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise RomError(f"{path}: not a text netlist") from None
    except OSError as error:
        raise RomError(f"{path}: not readable ({error.strerror})") from None

    statements = _statements(path, text)
    cells = [fields[1].lower() if fields[0].lower() == ".subckt" and len(fields) > 1 else None
             for _, fields in statements]
    if CELL not in cells:
        others = [cell for cell in cells if cell]
        listed = f" (subcircuits: {', '.join(others)})" if others else ""
        raise RomError(f"{path}: no .subckt {CELL} line{listed}")
    start = cells.index(CELL)

    found, seen, problems = set(), set(), []
    for number, fields in statements[start + 1:]:
        where = f"{path}:{number}"
        if fields[0].lower() == ".ends":
            break
        if fields[0][0] not in "xXmM":
            continue
        try:
            name, drain, gate, source, kind = _device(fields, where)
        except RomError as error:
            problems += error.lines
            continue
        seen.update(node for node in (drain, gate, source) if BIT_LINE.fullmatch(node))

        k = _number(WORD_LINE, gate)
        if k is None:
            continue
        if kind == "pfet":
            problems.append(f"{where}: pfet {name} has its gate on w{k}")
            continue
        sides = [_number(BIT_LINE, node) for node in (drain, source)]
        touched = sorted({j for j in sides if j is not None})
        what = f"{where}: nfet {name} on w{k}"
        if not touched:
            problems.append(f"{what} touches no bit line ({drain}, {source})")
        elif len(touched) > 1:
            problems.append(f"{what} joins bit lines bl{touched[0]} and bl{touched[1]}")
        elif None not in sides:
            problems.append(f"{what} has bl{touched[0]} on both drain and source")
        else:
            found.add((k, touched[0]))
    else:
        problems.append(f"{path}: no .ends after .subckt {CELL}")

    # a bit line that lost its label leaves every pull-down on it unread
    unlabelled = [f"bl{j}" for j in range(BITS) if f"bl{j}" not in seen]
    if unlabelled:
        if len(unlabelled) == 1:
            problems.insert(0, f"{path}: {unlabelled[0]} is on no device (bit line without its label)")
        else:
            problems.insert(0, f"{path}: {', '.join(unlabelled)} are on no device (bit lines without "
                               f"their labels)")
    if problems:
        raise RomError(problems)
    return found


# CHECK

def rom_word(found, count):
    """d3 d2 d1 d0 at a count: a bit is 1 where wk discharges its bit line."""
    return "".join("1" if (count, j) in found else "0" for j in reversed(range(BITS)))


def mismatches(found):
    """(count, ROM word, Table 2 word, equations' binary) of every count where they disagree."""
    wrong = []
    for count in COUNTS:
        word, expected, value = rom_word(found, count), TABLE_2[count], encoder(count)
        if word != expected or binary(word) != value:
            wrong.append((count, word, expected, value))
    return wrong


def describe(path, wrong):
    return [f"{path}: count {count} reads {word} (binary {binary(word):04b}), Table 2 has {expected}, "
            f"the encoder equations give binary {value:04b}" for count, word, expected, value in wrong]


def check(path):
    found = pulldowns(path)
    wrong = mismatches(found)
    if wrong:
        raise RomError(describe(path, wrong))
    return found


def unshared(first, second, names):
    """Pull-downs that only one of two maps has."""
    lines = []
    for name, own, other in ((names[0], first, second), (names[1], second, first)):
        alone = sorted(own - other)
        if alone:
            lines.append(f"pull-downs in {name} alone: "
                         + ", ".join(f"w{k} on bl{j}" for k, j in alone))
    return lines


def summary(path, found, wrong):
    if not wrong:
        return (f"{path}: {len(found)} pull-downs, counts 0 to 15 match Table 2 and the encoder "
                f"equations")
    counts = ", ".join(str(count) for count, *_ in wrong)
    return f"{path}: {len(found)} pull-downs, counts {counts} wrong, FAIL"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m addunit.checks.gray_code",
                                     description="Check the Gray ROM's pull-downs against Table 2 "
                                     "and the encoder equations, in both netlists.")
    parser.add_argument("schematic", type=Path, help="schematic netlist of gray_rom")
    parser.add_argument("extracted", type=Path, help="extracted netlist of gray_rom")
    args = parser.parse_args(argv)

    errors, maps = [], []
    for path in (args.schematic, args.extracted):
        try:
            found = pulldowns(path)
        except RomError as error:
            errors += error.lines
            print(f"{path}: not read, FAIL")
            continue
        wrong = mismatches(found)
        errors += describe(path, wrong)
        maps.append(found)
        print(summary(path, found, wrong))

    if len(maps) == 2:
        errors += unshared(*maps, (args.schematic, args.extracted))
    for line in errors:
        print(f"error: {line}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
