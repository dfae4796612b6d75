import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge  # noqa: E402

CASE = ROOT / "tests" / "cases" / "array_four_units.spice"


def merged(tmp_path, source=CASE):
    target = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge.py"), str(source), str(target)],
                            capture_output=True, text=True, timeout=60)
    return result, target


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            parameters = dict(field.split("=") for field in fields[6:])
            found[tuple(fields[1:5])] = parameters
    return found


def test_four_units(tmp_path):
    result, target = merged(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "9 devices in, 1 dummies dropped, 6 devices out" in result.stdout
    found = devices(target.read_text())
    assert len(found) == 6
    bank_upper = found[("DREF", "GREF", "sb", "VDDA")]
    assert bank_upper["m"] == "2"
    # areas per device: the mean of 0.1 and 0.3 pF, not their sum, since m multiplies them
    assert merge.value(bank_upper["ad"]) == pytest.approx(0.2e-12)
    assert merge.value(bank_upper["pd"]) == pytest.approx(1.4e-6)
    assert merge.value(bank_upper["as"]) == pytest.approx(55.5e-15)
    assert found[("D0", "G0", "s0", "VDDA")]["m"] == "1"
    assert ("VDDA", "VDDA", "VDDA", "VDDA") not in found


def test_every_capacitor_kept(tmp_path):
    result, target = merged(tmp_path)
    assert result.returncode == 0, result.stderr
    text = target.read_text()
    for line in CASE.read_text().splitlines():
        if line[:1] in "CR":
            assert line in text.splitlines()
    assert "375.7 fF" in result.stdout


def test_net_sums_printed(tmp_path):
    result, _ = merged(tmp_path)
    row = next(line for line in result.stdout.splitlines() if line.split()[:1] == ["DREF"])
    numbers = [float(number) for number in re.findall(r"\d+\.\d+", row)]
    assert numbers[:2] == [pytest.approx(0.4), pytest.approx(0.4)]
    assert numbers[2:4] == [pytest.approx(2.8), pytest.approx(2.8)]


def test_sums_differ_refused():
    kept = [(("DREF", "GREF", "sb", "VDDA"), 1, {"ad": "0.1p", "pd": "1u", "as": "0", "ps": "0"})]
    doubled = [(("DREF", "GREF", "sb", "VDDA"), 2, {"ad": "0.1p", "pd": "1u", "as": "0", "ps": "0"})]
    with pytest.raises(merge.Refused, match="differ"):
        merge.compare(merge.net_sums(kept), merge.net_sums(doubled))
    with pytest.raises(merge.Refused, match="differ"):
        merge.compare(merge.net_sums(doubled), merge.net_sums(kept))


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace("ad=0.1p", "ad=0.1q"), "no number"),
    (lambda text: text.replace("X5 D0 G0 s0 VDDA", "X5 D0 G0 s0"), "no four-terminal device"),
    (lambda text: text.replace(".ends dac_array\n", ""), "no .ends"),
    (lambda text: text.replace("Cw1 GREF VDDA 2.25e-13", "Cw1 GREF 2.25e-13"), "no two-terminal"),
    (lambda text: text.replace("Cw1", "L1"), "not read"),
    (lambda text: text.replace("pre_layout=0\nX2", "pre_layout=0 m=4\nX2"), "merged already"),
    (lambda text: text.replace(" pd=1.3u", ""), "has no pd"),
])
def test_garbled_refused(tmp_path, change, says):
    source = tmp_path / "garbled.spice"
    source.write_text(change(CASE.read_text()))
    result, target = merged(tmp_path, source)
    assert result.returncode != 0
    assert says in result.stderr
    assert not target.exists()


def test_missing_file_refused(tmp_path):
    result, target = merged(tmp_path, tmp_path / "absent.spice")
    assert result.returncode != 0 and "can't read" in result.stderr
    assert not target.exists()
