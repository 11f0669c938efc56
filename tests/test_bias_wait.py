"""The logic's bias wait, and the power_down bench's own wait against it."""

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SEQUENCER = ROOT / "rtl" / "sl_sequencer.sv"
DECK = ROOT / "benches" / "power_down.sp"
TESTBENCH = ROOT / "tests" / "cases" / "bias_wait_tb.sv"
REF_NS = 4.0
UNITS = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def rtl_wait_cycles(text):
    match = re.search(r"\bBIAS_WAIT\s*=\s*12'd(\d+)\b", text)
    if not match:
        raise ValueError("no BIAS_WAIT in the sequencer")
    return int(match.group(1))


def seconds(word):
    """A time, where {cold_ramp+T} counts as T (cold_ramp at its default of 0)."""
    word = re.sub(r"^\{cold_ramp\+(.*)\}$", r"\1", word)
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([munp]?)", word.lower())
    if not match:
        raise ValueError(f"unreadable time {word!r}")
    return float(match.group(1)) * UNITS[match.group(2)]


def level_high(level):
    """Whether a pwl level is vdd (True) or 0 (False)."""
    known = {"0": False, "{vdd}": True}
    if level not in known:
        raise ValueError(f"unreadable level {level!r}")
    return known[level]


def pwl_points(deck, source):
    """(time, high) pairs of a source's pwl, continuation lines joined."""
    lines = []
    for line in deck.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if words and words[0].lower() == source:
            match = re.search(r"pwl\((.*)\)", line)
            if not match:
                break
            values = match.group(1).split()
            if len(values) % 2:
                raise ValueError(f"{source} has an odd number of pwl values")
            return [(seconds(time), level_high(level)) for time, level in zip(values[::2], values[1::2])]
    raise ValueError(f"no pwl source {source} in the deck")


def edges(points, rising):
    """Start times of the steps from low to high (or high to low)."""
    return [start for (start, before), (_, after) in zip(points, points[1:]) if before != after and after == rising]


def deck_waits(deck):
    """Time from each rise of en to the fall of fast that follows it (s)."""
    en_rises = edges(pwl_points(deck, "ven"), True)
    fast_rises = edges(pwl_points(deck, "vfast"), True)
    fast_falls = edges(pwl_points(deck, "vfast"), False)
    if not en_rises or len(en_rises) != len(fast_falls) or fast_rises != en_rises:
        raise ValueError("en and fast must rise together and fast must fall once after each rise")
    return [fall - rise for rise, fall in zip(en_rises, fast_falls)]


def test_wait_is_64_reference_cycles():
    assert rtl_wait_cycles(SEQUENCER.read_text()) == 64
    with pytest.raises(ValueError):
        rtl_wait_cycles("localparam logic [11:0] HOLD_DELAY = 12'd2;")


def test_bench_waits_as_long_as_the_logic():
    waits = deck_waits(DECK.read_text())
    assert len(waits) == 2
    for wait in waits:
        assert wait == pytest.approx(rtl_wait_cycles(SEQUENCER.read_text()) * REF_NS * 1e-9, abs=1e-12)


def test_deck_reading():
    deck = ("ven e 0 dc 0 pwl(0 0 100n 0 100.02n {vdd} 5u {vdd} 5.00002u 0)\n"
            "vfast f 0 dc 0 pwl(0 0 100n 0 100.02n {vdd} 300n {vdd}\n+ 300.02n 0 300.5n 0)\n")
    assert deck_waits(deck) == pytest.approx([200e-9], abs=1e-15)
    swapped = deck.replace("300n {vdd}\n+ 300.02n 0", "300n 0\n+ 300.02n {vdd}")
    with pytest.raises(ValueError):
        deck_waits(swapped)
    with pytest.raises(ValueError):
        deck_waits(deck.replace("vfast", "vslow"))
    with pytest.raises(ValueError):
        deck_waits(deck.replace("300n {vdd}", "300n 0.35"))
    ramped = deck.replace("100n 0 100.02n {vdd} 300n {vdd}", "{cold_ramp+100n} 0 {cold_ramp+100.02n} {vdd} {cold_ramp+300n} {vdd}")
    ramped = ramped.replace("100n 0 100.02n {vdd} 5u", "{cold_ramp+100n} 0 {cold_ramp+100.02n} {vdd} 5u")
    assert deck_waits(ramped) == pytest.approx([200e-9], abs=1e-15)
    with pytest.raises(ValueError):
        deck_waits(deck.replace("300n {vdd}", "{ramp+300n} {vdd}"))


def test_logic_holds_fast_for_the_wait(tmp_path):
    compiled = tmp_path / "bias_wait.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-s", "bias_wait_tb", "-o", str(compiled), str(TESTBENCH)] + sources,
                   check=True, capture_output=True, text=True)
    text = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True).stdout
    assert "state" not in text, text
    figures = dict(re.findall(r"^(\w+) = (-?\d+)$", text, re.MULTILINE))
    assert set(figures) == {"reset_to_fall_ns", "enable_to_fall_ns", "fast_high_ns"}, text

    # en and fast rise together at reset and stay high for the wait after the reset synchroniser
    assert 256 <= int(figures["reset_to_fall_ns"]) <= 256 + 4 * REF_NS
    # after an enable the sequencer sees en a cycle late, so fast rises then and falls 64 cycles later
    assert int(figures["fast_high_ns"]) == 256
    assert int(figures["enable_to_fall_ns"]) == 260
