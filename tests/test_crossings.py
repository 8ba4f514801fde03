import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import crossings  # noqa: E402

READ = """read sf temp=125.0: access_ns=2.2083, split_mv=143, droop_pct=12.396
row access_time, met on the schematic: 2.20835 ns (at most 4) at sf temp=125.0
row bitline_split, met on the schematic: 143.004 mV (at least 100) at sf temp=125.0
Not a sign-off. Schematic of ticsa_timing and 9 more; runs in build/crossings/read/sf_hot/spec
"""

TIMING = """timing sf temp=125.0 mismatch: timing_errors=0, recovery_margin_ns=2.0415..2.1395(sigma 0.0299)
row timing_mismatch, met on the schematic: 0 (at most 0) at sf temp=125.0 sample 1; 10 values from 0 to 0
"""

OFFSET = """offset ss temp=125.0 mismatch: offset_mv=-21.5..17.25(sigma 16.2)
row offset_sigma, missed on the schematic: 16.2 mV (at most 15) at ss temp=125.0
"""

FAILED = """bitcell_write ss vdd=0.4: the measure tx0, tx1 found nothing, and other figures rest on it; see run.log
row cell_write_sf, not measured: 1 of 1 runs gave no value: at ss vdd=0.4, the measure tx0, tx1 found nothing
"""


# PARSING
def test_read_figures():
    parsed = crossings.parse_output(READ, "read")
    assert parsed["failure"] is None
    assert parsed["figures"]["split_mv"]["least"] == 143
    assert parsed["figures"]["access_ns"]["greatest"] == 2.2083
    assert parsed["figures"]["droop_pct"]["least"] == 12.396
    assert crossings.judge("read", parsed, 0, "sf_hot") == []


def test_mismatch_range():
    parsed = crossings.parse_output(TIMING, "timing")
    margin = parsed["figures"]["recovery_margin_ns"]
    assert (margin["least"], margin["greatest"], margin["sigma"]) == (2.0415, 2.1395, 0.0299)
    assert parsed["figures"]["timing_errors"]["greatest"] == 0


def test_offset_sigma_over_limit():
    parsed = crossings.parse_output(OFFSET, "offset")
    assert parsed["figures"]["offset_mv"]["least"] == -21.5
    assert crossings.judge("offset", parsed, 0, "ss_hot") == ["offset_mv sigma 16.2 against max 15"]


def test_split_under_limit():
    parsed = crossings.parse_output(READ.replace("split_mv=143", "split_mv=99.5"), "read")
    assert crossings.judge("read", parsed, 0, "sf_hot") == ["split_mv least 99.5 against min 100"]


def test_leakage_binds_at_ff_only():
    parsed = crossings.parse_output("leakage ff: ileak_ua=12.5\n", "leakage")
    assert crossings.judge("leakage", parsed, 0, "ff_low") == []
    assert crossings.judge("leakage", parsed, 0, "ff_rcworst") == ["ileak_ua greatest 12.5 against max 10"]


def test_failed_run():
    parsed = crossings.parse_output(FAILED, "bitcell_write")
    assert parsed["figures"] == {}
    assert "found nothing" in parsed["failure"]
    assert crossings.judge("bitcell_write", parsed, 1, "ss_hot") == []
    entry = {**parsed, "missed": []}
    assert crossings.cell(entry, "flipped", "least") == "failed"


def test_exit_without_message_is_failure():
    parsed = crossings.parse_output("read tt: access_ns=1.7\n", "read")
    parsed["figures"] = {}
    crossings.judge("read", parsed, 1, "tt")
    assert parsed["failure"] == "signoff sim exited 1"


def test_missing_figure_is_a_miss():
    parsed = crossings.parse_output("read tt: access_ns=1.7, droop_pct=10\n", "read")
    assert crossings.judge("read", parsed, 0, "tt") == ["split_mv not printed"]


# GARBLED OUTPUT
@pytest.mark.parametrize("text", [
    "",
    "Not a sign-off.\n",
    "read tt: access_ns=1.7, split_mv=abc, droop_pct=10\n",
    "read tt: access_ns=1.7, split_mv 150, droop_pct=10\n",
    "read tt: access_ns=2..1\n",
])
def test_garbled_output(text):
    with pytest.raises(crossings.LogError):
        crossings.parse_output(text, "read")


# REPORT
def record(folder, bench, crossing, text, rc=0):
    os.makedirs(folder / bench, exist_ok=True)
    log = folder / bench / f"{crossing}.txt"
    log.write_text(text)
    result = {"bench": bench, "crossing": crossing, "command": "", "rc": rc, "cpu_s": 100.0,
              "wall_s": 100.0, "runs": 1, "log": str(log), "commit": "abc1234", "dirty": False,
              "date": "2026-01-01 00:00 UTC"}
    (folder / bench / f"{crossing}.json").write_text(json.dumps(result))


def test_report_worst_and_failed(tmp_path):
    record(tmp_path, "read", "ss_hot", READ.replace("split_mv=143", "split_mv=171.7"))
    record(tmp_path, "read", "ff_low", READ.replace("split_mv=143", "split_mv=123.3"))
    record(tmp_path, "read", "sf", READ.replace("split_mv=143", "split_mv=149.5"))
    record(tmp_path, "bitcell_write", "ss_hot", FAILED, rc=1)
    document = tmp_path / "crossings.rst"
    assert crossings.report(str(tmp_path), str(document)) == 1
    text = document.read_text()
    assert "smallest split at SAE is 123.3 mV at ff_low" in text
    assert "under the least of the ordinary corners (149.5 mV at sf)" in text
    assert "bitcell_write at ss_hot failed" in text
    assert "abc1234" in text


def test_report_without_runs(tmp_path):
    assert crossings.report(str(tmp_path), str(tmp_path / "crossings.rst")) == 1
    assert not (tmp_path / "crossings.rst").exists()


def test_unit_remark_keeps_figure():
    text = ("leakage ss_rcbest: iavg=-1.4492e-09, ileak_ua=0.0014492, cells_mid_rail=0\n"
            "row standby_leakage, not measured: ileak_ua is 0.0014492 against at most 10 uA, "
            "so it seems not to be printed in uA\n")
    parsed = crossings.parse_output(text, "leakage")
    assert parsed["failure"] is None
    assert parsed["figures"]["ileak_ua"]["least"] == pytest.approx(0.0014492)
    assert parsed["remarks"] == [{"row": "standby_leakage",
                                  "finding": "ileak_ua is 0.0014492 against at most 10 uA"}]


def test_sample_without_value_fails():
    text = ("offset ss mismatch: offset_mv=-12..14(sigma 7.1)\n"
            "row offset_sigma, not measured: 1 of 30 runs gave no value: at ss sample 7, offset search incomplete\n")
    parsed = crossings.parse_output(text, "offset")
    assert "1 of 30 runs gave no value" in parsed["failure"]
    assert crossings.cell({**parsed, "missed": []}, "offset_mv", "sigma") == "failed"


def test_split_margin_over_offset(tmp_path):
    record(tmp_path, "read", "ff_low", READ.replace("split_mv=143", "split_mv=123.3"))
    record(tmp_path, "read", "ss_hot", READ.replace("split_mv=143", "split_mv=171.8"))
    record(tmp_path, "offset", "ff_low", OFFSET.replace("sigma 16.2", "sigma 7.72").replace("missed", "met"))
    record(tmp_path, "offset", "ss_hot", OFFSET.replace("sigma 16.2", "sigma 7.2").replace("missed", "met"))
    document = tmp_path / "crossings.rst"
    crossings.report(str(tmp_path), str(document))
    # 123.3 - 100 - 3 x 7.72 against 171.8 - 100 - 3 x 7.2
    assert "plus three offset sigmas of the same crossing is 0.1 mV at ff_low" in document.read_text()


def test_command_runs_mismatch_only_where_asked():
    crossing = crossings.CROSSINGS[1]
    read = crossings.command("read", crossing, "out")
    offset = crossings.command("offset", crossing, "out")
    assert read[read.index("--samples") + 1] == "0"
    assert offset[offset.index("--samples") + 1] == "30"
    assert read[read.index("--at") + 1] == "vdd=1.08"
