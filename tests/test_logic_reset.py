from pathlib import Path

import pytest

from kosrin import reset_bench

CASES = Path(__file__).parent / "cases"


def test_rtl_has_no_unknown_output(tmp_path):
    figures = reset_bench.run(tmp_path)

    assert figures == {"unknown_outputs": 0, "outputs_checked": 77}


def test_unreset_flop_and_undriven_word_are_counted(tmp_path):
    figures = reset_bench.run(tmp_path, design=[CASES / "rx_logic_unreset.sv"])

    assert figures["unknown_outputs"] == 4 + 16
    assert figures["outputs_checked"] == 77


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(reset_bench, "ICARUS", str(tmp_path / "nowhere"))

    with pytest.raises(reset_bench.ResetBenchError, match="not installed"):
        reset_bench.run(tmp_path)


def test_parse_reads_both_figures():
    assert reset_bench.parse("in reset: 0\nunknown_outputs = 3\noutputs_checked = 77\n") == {
        "unknown_outputs": 3, "outputs_checked": 77}


@pytest.mark.parametrize("text", [
    "outputs_checked = 77\n",
    "unknown_outputs = x\noutputs_checked = 77\n",
    "unknown_outputs = 0\nunknown_outputs = 0\noutputs_checked = 77\n",
    "unknown_outputs = 0\noutputs_checked = 0\n",
    "",
])
def test_parse_rejects_missing_or_garbled(text):
    with pytest.raises(reset_bench.ResetBenchError):
        reset_bench.parse(text)
