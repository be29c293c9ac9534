import subprocess
import sys
from pathlib import Path

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).parents[1] / "layout" / "merge_fingers.py"


def run(source, tmp_path):
    merged = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, SCRIPT, source, merged], capture_output=True, text=True)
    return result, merged


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and "=" not in fields[5]:
            found[fields[0]] = (fields[1:5], dict(field.split("=") for field in fields[6:]))
    return found


def test_parallel_fingers_become_one_device(tmp_path):
    result, merged = run(CASES / "fingers.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    found = devices(merged)
    assert set(found) == {"X0", "X4"}
    nodes, params = found["X0"]
    assert nodes == ["A", "G", "B", "VSS"]
    assert float(params["w"]) == 15e-6
    assert params["ng"] == "3"
    assert float(params["ad"]) == 4e-12 and float(params["as"]) == 4e-12
    assert float(params["ps"]) == 14e-6
    assert found["X4"][1]["l"] == "1u" and found["X4"][1]["ng"] == "1"


def test_capacitors_pass_and_dummies_drop(tmp_path):
    _, merged = run(CASES / "fingers.spice", tmp_path)
    text = merged.read_text()
    assert "X5 A VSS cap_cmim l=10u w=10u" in text
    assert "Cw0 A B 1.5e-15" in text
    assert "X3 " not in text
    assert text.index("X0 ") < text.index(".ends")


def test_unreadable_value_fails(tmp_path):
    source = tmp_path / "bad.spice"
    source.write_text((CASES / "fingers.spice").read_text().replace("w=5u l=1u", "w=5q l=1u"))
    result, _ = run(source, tmp_path)
    assert result.returncode != 0


def test_missing_subckt_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("X0 A G B VSS sg13_lv_nmos w=5u l=0.5u\n")
    result, _ = run(source, tmp_path)
    assert result.returncode != 0
