import json

from tis import results

SPECS = {
    "sndr_a0": {"figure": "model.sndr_a0_db", "min": 66, "unit": "dB"},
    "sndr_am9_mismatch": {"figure": "model.sndr_am9_db", "min": 62, "unit": "dB", "samples": 8},
    "sndr_a0_stretch": {"figure": "model.sndr_a0_db", "min": 72, "unit": "dB", "stretch": True},
    "model_agreement": {"figure": "agreement.centre_pct", "max": 0.3, "unit": "%"},
}


def load():
    with open("tests/cases/stretch_report.json") as handle:
        return json.load(handle)


def test_stretch_row_from_the_notes_in_its_place():
    rows = list(results.rows(load(), SPECS))
    assert [row[0] for row in rows] == ["sndr_a0", "sndr_am9_mismatch", "sndr_a0_stretch", "model_agreement"]
    assert rows[2] == ("sndr_a0_stretch", "at least 72 dB", "61.618 dB", "ss_1v08_m40c",
                       "model, parameters from block simulations", "stretch, gates nothing")
    assert [row[5] for row in rows] == ["pending", "pending", "stretch, gates nothing", "met"]


def test_stretch_row_without_its_configuration():
    rows = list(results.rows(load(), {}))
    assert rows[-1][0] == "sndr_a0_stretch"
    assert rows[-1][5] == "stretch, gates nothing"


def test_markdown_holds_the_stretch_row():
    text = results.markdown(load(), SPECS)
    assert "| sndr_a0_stretch | at least 72 dB | 61.618 dB | ss_1v08_m40c |" in text
