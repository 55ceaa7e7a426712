import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import sequencer_reset  # noqa: E402

CLEAN = """sample reset EN_BIAS=0 EN_OTA=0 RELEASE=0 PG=0
sample released EN_BIAS=1 EN_OTA=0 RELEASE=0 PG=0
bench.sv:37: $finish called at 1040000 (1ps)
end
"""

# known answer

def test_clean_log_has_no_unknown():
    assert sequencer_reset.unknown_outputs(CLEAN) == 0


def test_x_and_z_are_counted_in_each_phase():
    text = CLEAN.replace("reset EN_BIAS=0 EN_OTA=0 RELEASE=0 PG=0", "reset EN_BIAS=0 EN_OTA=0 RELEASE=z PG=x")
    text = text.replace("released EN_BIAS=1", "released EN_BIAS=X")
    assert sequencer_reset.unknown_outputs(text) == 3


def test_phases_in_either_order():
    lines = CLEAN.splitlines()
    swapped = "\n".join([lines[1], lines[0], *lines[2:]]).replace("PG=0", "PG=x", 1)
    assert sequencer_reset.unknown_outputs(swapped) == 1


# missing or garbled input

@pytest.mark.parametrize("text", [
    "",
    CLEAN.replace("end\n", ""),
    CLEAN.replace("sample released", "sample reset"),
    CLEAN.replace("sample released EN_BIAS=1 EN_OTA=0 RELEASE=0 PG=0\n", ""),
    CLEAN.replace(" PG=0\nsample released", "\nsample released"),
    CLEAN.replace("EN_OTA=0 RELEASE", "EN_OTA=q RELEASE", 1),
    CLEAN.replace("EN_OTA=0 RELEASE", "EN_OTA=01 RELEASE", 1),
    CLEAN.replace("PG=0\nsample", "PG=0 PG=0\nsample"),
    CLEAN.replace("sample reset", "sample startup"),
    CLEAN.replace("sample reset EN_BIAS=0", "sample reset EN_BIAS 0"),
])
def test_garbled_log_fails(text):
    with pytest.raises(sequencer_reset.ResetLogError):
        sequencer_reset.unknown_outputs(text)


# whole runs in icarus

def patched_rtl(path, old, new):
    """Writes the sequencer's RTL to path with its one line old replaced by new."""
    rtl = (ROOT / "rtl/bindr_seq.sv").read_text()
    assert rtl.count(old) == 1
    path.write_text(rtl.replace(old, new))
    return path


def test_sequencer_has_no_unknown_output(capsys):
    assert sequencer_reset.main([]) == 0
    assert "unknown_outputs = 0" in capsys.readouterr().out.splitlines()


def test_unreset_pg_is_found(tmp_path, capsys):
    # the sequencer with PG left out of its clear, so that PG powers up unknown
    unreset = patched_rtl(tmp_path / "bindr_seq_pg_no_reset.sv", "      PG       <= 1'b0;\n", "")
    assert sequencer_reset.main(["--rtl", str(unreset)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "unknown_outputs = 8" in lines
    assert "unknown_outputs_en1_vin_ok0 = 2" in lines


def test_count_cleared_by_vin_ok_alone_is_found(tmp_path, capsys):
    # the count's clear taken from VIN_OK without the power-on reset or EN_BIAS, so that
    # the count, RELEASE and PG power up unknown while VIN_OK is high, and only then.
    # vin_sync shifts in ones, so EN_OTA is known (and wrongly high) two edges after power-up
    unreset = patched_rtl(tmp_path / "bindr_seq_vin_ok_clear.sv", "assign run_n = clear_n & EN_BIAS & VIN_OK;",
                          "assign run_n = VIN_OK;")
    assert sequencer_reset.main(["--rtl", str(unreset)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "unknown_outputs_en0_vin_ok0 = 0" in lines
    assert "unknown_outputs_en1_vin_ok0 = 0" in lines
    assert "unknown_outputs_en0_vin_ok1 = 4" in lines
    assert "unknown_outputs_en1_vin_ok1 = 4" in lines
    assert "unknown_outputs = 8" in lines


def test_bench_without_a_level_fails(tmp_path):
    # a bench that never sets VIN_OK stops before its end line
    bench = (ROOT / "benches/bindr_seq_reset_tb.sv").read_text()
    plusarg = '$value$plusargs("vin_ok=%b", vin_ok)'
    assert bench.count(plusarg) == 1
    renamed = tmp_path / "bench.sv"
    renamed.write_text(bench.replace(plusarg, '$value$plusargs("vin_present=%b", vin_ok)'))
    assert sequencer_reset.main(["--bench", str(renamed)]) != 0


def test_rtl_that_does_not_compile_fails(tmp_path, capsys):
    broken = tmp_path / "broken.sv"
    broken.write_text("module bindr_seq (input logic CLK\nendmodule\n")
    assert sequencer_reset.main(["--rtl", str(broken)]) != 0
    assert "unknown_outputs =" not in capsys.readouterr().out


def test_missing_rtl_fails(tmp_path):
    assert sequencer_reset.main(["--rtl", str(tmp_path / "absent.sv")]) != 0
