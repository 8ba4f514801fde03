import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "bitcell_hold.sp"

# A resistive stand-in for the cell runs the deck without the kit: an ideal latch holds Q and QB through 2k,
# and each bitline reaches its node through its own resistor, so the read current is VDD / (R + 2k).
CELL = """bitcell hold test
.param vdd=1.2
.subckt ticsa_bitcell BL BLB WL VDD VSS
Rq {q} qd 2k
Bqd qd VSS V = v({qb}) > 0.6 ? 0 : v(VDD)
Rqb {qb} qbd 2k
Bqbd qbd VSS V = v({q}) > 0.6 ? 0 : v(VDD)
Cq {q} VSS 1f
Cqb {qb} VSS 1f
Rbl BL {q} {bl}
Rblb BLB {qb} {blb}
.ends
"""


def run(tmp_path, bl, blb, q="q", qb="qb"):
    body = DECK.read_text().split("\n", 1)[1]
    deck = tmp_path / "hold.sp"
    deck.write_text(CELL.format(bl=bl, blb=blb, q=q, qb=qb) + body)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done, figures


@pytest.mark.parametrize("bl, blb", [("20k", "40k"), ("40k", "20k")])
def test_weaker_current_and_higher_bump(tmp_path, bl, blb):
    _, figures = run(tmp_path, bl, blb)
    # 1.2 V over 42k, and 2k of 22k of 1.2 V on the low node of the stronger side
    assert figures["iread_ua"] == pytest.approx(28.57, abs=0.1)
    assert figures["bump_mv"] == pytest.approx(109.1, abs=1)
    assert figures["held"] == 1


def test_flipped_cell_is_not_held(tmp_path):
    _, figures = run(tmp_path, "1k", "40k")
    assert figures["held"] == 0
    assert figures["iread_ua"] < 1


def test_cell_without_storage_nodes_fails(tmp_path):
    done, figures = run(tmp_path, "20k", "40k", q="n1", qb="n2")
    assert done.returncode != 0
    assert "held" not in figures and "iread_ua" not in figures
