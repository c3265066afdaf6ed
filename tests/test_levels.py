"""The generated levels and the power bench's copy of nt_top."""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def statements(lines):
    """Device and instance lines with continuations folded, lower case, comments dropped."""
    out = []
    for line in lines:
        text = line.split("$")[0].strip().lower()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and out:
            out[-1] += " " + text[1:].strip()
        else:
            out.append(text)
    return [" ".join(s.split()) for s in out]


def subcircuit(path, name):
    lines = Path(path).read_text().splitlines()
    body = statements(lines)
    start = next(i for i, s in enumerate(body) if s.startswith(f".subckt {name} "))
    end = next(i for i in range(start, len(body)) if body[i].startswith(".ends"))
    return body[start].split()[2:], body[start + 1:end]


def top_level_in_deck(top_ports, body, deck_nets):
    """nt_top's devices with its ports renamed to the deck's nets and VSS to ground."""
    rename = dict(zip(top_ports, deck_nets))
    out = set()
    for statement in body:
        words = statement.split()
        out.add(" ".join([words[0]] + [rename.get(w, w) for w in words[1:]]))
    return out


def metered_deck(path):
    """A deck's devices with every 0 V meter shorted, leaving out its own grid and logic loads."""
    body = statements(Path(path).read_text().splitlines())
    body = body[:next(i for i, s in enumerate(body) if s == ".control")]
    merge = {}
    devices = []
    for statement in body:
        words = statement.split()
        if words[0].startswith("v") and len(words) == 4 and words[3] == "0":
            merge[words[2]] = words[1]
        elif words[0][0] in "xc" and not words[0].startswith(("cgrid", "cload")):
            devices.append(words)
    return {" ".join([w[0]] + [merge.get(n, n) for n in w[1:]]) for w in devices}


def test_power_bench_holds_nt_top_instance_by_instance():
    ports, body = subcircuit(ROOT / "spice" / "nt_top.sp", "nt_top")
    nets = ["vdd", "vmon", "0", "clk", "en", "cd0", "cd1", "cd2", "sen", "phi"] + [f"qi{i}" for i in range(64)]
    assert len(ports) == len(nets)
    expected = top_level_in_deck(ports, body, nets)
    assert metered_deck(ROOT / "benches" / "power.sp") == expected


def test_sense_level_is_nt_top_without_its_isolation():
    top_ports, top = subcircuit(ROOT / "spice" / "nt_top.sp", "nt_top")
    sense_ports, sense = subcircuit(ROOT / "spice" / "nt_sense.sp", "nt_sense")
    kept = {s for s in top if not s.startswith(("xiso", "cqi", "cphi"))}
    assert set(sense) == kept
    assert "ph" in sense_ports and "sen" not in sense_ports


def test_a_slipped_instance_is_seen(tmp_path):
    deck = (ROOT / "benches" / "power.sp").read_text().replace("xiso5 q5 sen qi5", "xiso5 q6 sen qi5")
    (tmp_path / "power.sp").write_text(deck)
    ports, body = subcircuit(ROOT / "spice" / "nt_top.sp", "nt_top")
    nets = ["vdd", "vmon", "0", "clk", "en", "cd0", "cd1", "cd2", "sen", "phi"] + [f"qi{i}" for i in range(64)]
    assert metered_deck(tmp_path / "power.sp") != top_level_in_deck(ports, body, nets)


def test_a_missing_level_fails(tmp_path):
    (tmp_path / "empty.sp").write_text("* nothing\n")
    with pytest.raises(StopIteration):
        subcircuit(tmp_path / "empty.sp", "nt_top")
