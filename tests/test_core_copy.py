# ==============================================================================
# test_core_copy.py   The range bench's copy of the core against the core
# ==============================================================================

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent


def statements(text, name):
    """The statements of one subcircuit, continuation lines joined, comments
    and spacing dropped, its own name removed."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    start = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", line, re.I)]
    end = [k for k, line in enumerate(lines) if re.match(rf"\.ends\s+{name}\b", line, re.I)]
    if len(start) != 1 or len(end) != 1 or end[0] < start[0]:
        raise ValueError(f"no single subcircuit {name}")
    body = [" ".join(line.split()) for line in lines[start[0]:end[0] + 1]]
    body[0] = " ".join(word for k, word in enumerate(body[0].split()) if k != 1)
    body[-1] = ".ends"
    return body


def without_offset(body):
    """The copy with its offset source taken out and the pair's pin joined
    back to CH1's node."""
    sources = [line for line in body if line.lower().startswith("voffset ")]
    if len(sources) != 1:
        raise ValueError("the copy has no single voffset")
    pin, node = sources[0].split()[1:3]
    kept = [line for line in body if line is not sources[0]]
    return [" ".join(node if word == pin else word for word in line.split()) for line in kept]


def differences(core_text, copy_text):
    core = statements(core_text, "core")
    copy = without_offset(statements(copy_text, "core_offset"))
    return sorted(set(core) ^ set(copy)) + (["order or repeats differ"] if core != copy and
                                            set(core) == set(copy) else [])


# ---- the project's own files ------------------------------------------------------

def test_range_copy_matches_core():
    core = (ROOT / "ip/core.spice").read_text()
    copy = (ROOT / "benches/range.sp").read_text()
    assert differences(core, copy) == []


# ---- known cases ---------------------------------------------------------------------

CORE = """* a core
.subckt core vdd vss inp out
xota  vdd vss inp out  ota   $ pair
cw_out out vss 15f
.ends core
"""

COPY = """* its copy
.subckt core_offset vdd vss inp out
xota  vdd vss pin out  ota
voffset pin inp {offset_mv * 1m}
cw_out out vss 15f
.ends core_offset
"""


def test_equal_copy_passes():
    assert differences(CORE, COPY) == []


def test_changed_load_fails():
    assert differences(CORE, COPY.replace("15f", "20f")) == ["cw_out out vss 15f",
                                                               "cw_out out vss 20f"]


def test_missing_device_fails():
    assert differences(CORE, COPY.replace("cw_out out vss 15f\n", "")) == ["cw_out out vss 15f"]


def test_extra_device_fails():
    extra = COPY.replace(".ends", "cw_inp inp vss 10f\n.ends")
    assert differences(CORE, extra) == ["cw_inp inp vss 10f"]


def test_copy_without_offset_fails():
    with pytest.raises(ValueError):
        differences(CORE, COPY.replace("voffset pin inp {offset_mv * 1m}\n", ""))


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        differences(CORE, "* nothing here\n")
