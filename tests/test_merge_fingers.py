"""tools/merge_fingers.py on netlists with known merges."""
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "merge_fingers"
SPEC = importlib.util.spec_from_file_location("merge_fingers", ROOT / "tools" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("XF"):
            params = dict(item.split("=") for item in fields[6:])
            found[fields[0]] = (fields[1:6], {key: float(value) for key, value in params.items()})
    return found


def area_at(device, net):
    """Junction area and perimeter that a merged device puts on one net, over all its copies."""
    nets, params = device
    count = params.get("m", 1)
    if nets[0] == net:
        return params["ad"] * count, params["pd"] * count
    return params["as"] * count, params["ps"] * count


def test_two_fingers_merge_with_the_swapped_finger_turned():
    text, fingers, merged = merge_fingers.merge_netlist((CASES / "two_fingers.spice").read_text())
    assert (fingers, merged) == (3, 2)
    found = devices(text)
    nets, params = found["XF0"]
    assert nets == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    assert params["w"] == pytest.approx(10)
    assert params["l"] == pytest.approx(0.15)
    assert params["m"] == 2
    assert params["mult"] == 2
    assert params["ad"] == pytest.approx(1.25)
    assert params["as"] == pytest.approx(2.5)
    assert params["pd"] == pytest.approx(9.75)
    assert params["ps"] == pytest.approx(13)


def test_another_length_stays_apart_and_a_lone_finger_gets_no_m():
    text, _, _ = merge_fingers.merge_netlist((CASES / "two_fingers.spice").read_text())
    nets, params = devices(text)["XF1"]
    assert params["w"] == pytest.approx(4)
    assert params["l"] == pytest.approx(0.5)
    assert "m" not in params and "mult" not in params


@pytest.mark.parametrize("second", [
    "X1 a g b vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1 as=1 pd=1 ps=1",
    "X1 a h b vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=1 as=1 pd=1 ps=1",
    "X1 a g c vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=1 as=1 pd=1 ps=1",
    "X1 a g b vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1 as=1 pd=1 ps=1",
], ids=["width", "gate", "net", "model"])
def test_another_width_gate_net_or_model_is_not_merged(second):
    text = ".subckt cell a b c g h vss\n" \
        f"X0 a g b vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=1 as=1 pd=1 ps=1\n{second}\n.ends\n"
    _, fingers, merged = merge_fingers.merge_netlist(text)
    assert (fingers, merged) == (2, 2)


def test_a_device_with_m_already_fails():
    text = ".subckt cell a b g vss\n" \
        "X0 a g b vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=2\n.ends\n"
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge_netlist(text)


def test_resistors_and_capacitors_are_kept():
    text, _, _ = merge_fingers.merge_netlist((CASES / "two_fingers.spice").read_text())
    assert "X3 a n1 vss sky130_fd_pr__res_high_po_0p35 l=50" in text
    assert "C0 a vss 1.5f" in text
    assert text.index("C0 a vss") < text.index("XF0") < text.index(".ends")


def test_each_net_gets_the_same_area_in_either_order():
    lines = (CASES / "two_fingers.spice").read_text().splitlines()
    first = lines.index(next(line for line in lines if line.startswith("X0")))
    swapped = lines[:first] + [lines[first + 1], lines[first]] + lines[first + 2:]
    forward = devices(merge_fingers.merge_netlist("\n".join(lines))[0])["XF0"]
    backward = devices(merge_fingers.merge_netlist("\n".join(swapped))[0])["XF0"]
    assert backward[0][0] == "b"
    for net, area, perimeter in (("a", 2.5, 19.5), ("b", 5, 26)):
        assert area_at(forward, net) == pytest.approx((area, perimeter))
        assert area_at(backward, net) == pytest.approx((area, perimeter))


def test_suffixes_are_read():
    assert merge_fingers.value("1.34994k") == pytest.approx(1349.94)
    assert merge_fingers.value("2.5u") == pytest.approx(2.5e-6)
    assert merge_fingers.value("3meg") == pytest.approx(3e6)
    assert merge_fingers.value("-1e-3") == pytest.approx(-1e-3)


@pytest.mark.parametrize("case", ["garbled.spice", "unterminated.spice"])
def test_bad_netlists_fail(case, tmp_path):
    out = tmp_path / "out.spice"
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_fingers.py"),
                           str(CASES / case), "--out", str(out)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "merge_fingers" in done.stderr
    assert not out.exists()


def test_a_missing_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_fingers.py"),
                           str(tmp_path / "none.spice"), "--out", str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_continuation_lines_fail():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge_netlist(".subckt cell a\nX0 a a a a sky130_fd_pr__nfet_01v8 w=1\n+ l=1\n.ends\n")


def test_the_command_writes_its_header(tmp_path):
    out = tmp_path / "out.spice"
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_fingers.py"),
                           str(CASES / "two_fingers.spice"), "--out", str(out)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    first = out.read_text().splitlines()[0]
    assert first.startswith("* two_fingers.spice with its parallel fingers merged")
    assert "3 fingers into 2 devices" in first
