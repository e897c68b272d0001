# ------------------------------------------------------------------------------
# zolin/benchparam.py    a bench's .param values as ngspice computes them
# ------------------------------------------------------------------------------

import re
import subprocess
import tempfile
from pathlib import Path

PARAM = re.compile(r"^\.param\s+([a-z_]\w*)\s*=\s*(.+?)\s*$", re.IGNORECASE)
NAME = re.compile(r"\b[a-z_]\w*\b", re.IGNORECASE)
VALUE = re.compile(r"^value = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)$", re.MULTILINE)


class BenchParamError(ValueError):
    pass


def params(deck):
    """{name: expression} of the deck's .param lines, in their order."""
    path = Path(deck)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchParamError(f"{path}: {error}") from error
    found = {}
    for line in text.splitlines():
        if match := PARAM.match(line.strip()):
            name = match[1].lower()
            if name in found:
                raise BenchParamError(f"{path}: .param {name} is given twice")
            found[name] = match[2]
    return found


def needed(found, name):
    """The parameters that name's expression reaches, in the deck's order."""
    reached, todo = set(), [name]
    while todo:
        one = todo.pop()
        if one in reached:
            continue
        reached.add(one)
        todo += [word.lower() for word in NAME.findall(found[one])
                 if word.lower() in found]
    return [one for one in found if one in reached]


def evaluate(deck, name, **given):
    """The value ngspice gives deck's parameter name, with given values in
    place of the deck's own."""
    found = params(deck)
    name = name.lower()
    if name not in found:
        raise BenchParamError(f"{deck}: no .param {name}")
    for key, value in given.items():
        if key.lower() not in found:
            raise BenchParamError(f"{deck}: no .param {key.lower()} to set")
        found[key.lower()] = repr(value)

    lines = [f"* parameters of {Path(deck).name}"]
    lines += [f".param {one} = {found[one]}" for one in needed(found, name)]
    lines += [f"vvalue value 0 {{{name}}}",
              "rvalue value 0 1",
              ".control",
              "set num_threads = 1",
              "op",
              "echo \"value = $&v(value)\"",
              ".endc",
              ".end"]
    with tempfile.TemporaryDirectory(prefix="benchparam.") as folder:
        path = Path(folder) / "param.sp"
        path.write_text("\n".join(lines) + "\n")
        try:
            result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder,
                                    capture_output=True, text=True)
        except OSError as error:
            raise BenchParamError(f"{deck}: ngspice could not run: {error}") from error
    output = result.stdout + result.stderr
    values = VALUE.findall(output)
    if result.returncode != 0 or len(values) != 1 or re.search(r"^error", output, re.I | re.M):
        raise BenchParamError(f"{deck}: ngspice gave no value of {name}:\n{output[-2000:]}")
    return float(values[0])
