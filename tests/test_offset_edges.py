import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "offset.sp"

# Plain sources stand in for the timing block, so the edge pass and its replay run without the kit.
CIRCUIT = """offset edges test
.param edges=1
.param vdd=1.2
Vvdd vdd 0 {{vdd}}
.if (edges == 1)
Viso iso 0 PWL({iso})
Vsae sae 0 PWL({sae})
.else
Viso iso 0 PWL(0 0 1n 0)
Vsae sae 0 PWL(0 0 1n 0)
.endif
Rvdd vdd 0 1k
Riso iso 0 1k
Rsae sae 0 1k
.control
let failures = 0
{edges}
tran 1p 2n
meas tran replay_low when v(sae)=0.12 rise=1
meas tran replay_high when v(sae)=1.08 rise=1
meas tran replay_iso when v(iso)=0.6 rise=1
let replay_slew_ps = 1e12*(replay_high - replay_low)
let replay_iso_ps = 1e12*replay_iso
let held = v(sae)[length(time) - 1]
print replay_slew_ps replay_iso_ps held failures
.endc
.end
"""

# ISO rises from 1.0 to 1.1 ns, SAE from 1.2 to 1.4 ns and falls again at 3 ns
ISO = "0 0 1.0n 0 1.1n {vdd}"
SAE = "0 0 1.2n 0 1.4n {vdd} 3n {vdd} 3.2n 0"


def edge_section():
    text = DECK.read_text()
    start, stop = text.index("* EDGES\n"), text.index("* BISECTION\n")
    return text[start:stop]


def run(tmp_path, iso, sae):
    deck = tmp_path / "edges.sp"
    deck.write_text(CIRCUIT.format(iso=iso, sae=sae, edges=edge_section()))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {}
    for name, value in re.findall(r"(?m)^(?:\w+\.)?(\w+)\s*=\s*(\S+)", done.stdout):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    return done.stdout, figures


def test_edges_measured(tmp_path):
    _, figures = run(tmp_path, ISO, SAE)
    # 10 to 90% of a 200 ps ramp; ISO at VDD - 0.3 V at 1.075 ns, SAE at 0.3 V at 1.25 ns
    assert figures["sae_slew_ps"] == pytest.approx(160, abs=2)
    assert figures["iso_before_sae_ps"] == pytest.approx(175, abs=2)


def test_replay_keeps_edges_and_holds_full_sae(tmp_path):
    _, figures = run(tmp_path, ISO, SAE)
    assert figures["failures"] == 0
    assert figures["replay_slew_ps"] == pytest.approx(160, abs=5)
    # replay starts at the first point of the pass from 100 ps before ISO leaves 0 V (1.01 ns), so ISO is at
    # VDD/2 at 0.15 ns less up to one time step
    assert figures["replay_iso_ps"] == pytest.approx(140, abs=12)
    # RELEASE at 3 ns lies beyond the recorded part and must not be replayed
    assert figures["held"] > 0.98 * 1.2


def test_late_iso_gives_negative_margin(tmp_path):
    _, figures = run(tmp_path, "0 0 1.3n 0 1.4n {vdd}", SAE)
    # ISO reaches VDD - 0.3 V at 1.375 ns, after SAE has reached 0.3 V at 1.25 ns
    assert figures["iso_before_sae_ps"] == pytest.approx(-125, abs=2)


def test_missing_sae_fails(tmp_path):
    output, figures = run(tmp_path, ISO, "0 0 5n 0")
    assert "SAE never came up" in output
    assert figures.get("failures") != 0
    assert "sae_slew_ps" not in figures
