import pytest

import kimladder.crossings as crossings
from kimladder.crossings import (
    CROSSINGS,
    RowResult,
    collect,
    config_rows,
    document,
    revision_sentence,
    run_netlist,
    match_rows,
    read_table,
    results_of_run,
)

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain of a 10 kHz tone | at least -0.5, at most 0.5 | 0.052 | dB | slow_1p08V_0C temp=105.0 | 0.052 | 0.052 | met on the schematic |
| gain of a 10 kHz tone | at least -0.5, at most 0.5 | 0.052 | dB | slow_1p08V_0C temp=105.0 | 0.052 | 0.052 | met on the schematic |
| attenuation of a 200 kHz tone | at least 44 | 41.5 | dB | slow_1p08V_0C temp=105.0 | 41.5 | 41.5 | missed on the schematic |
"""

ROWS = [
    {"name": "function_typical", "figure": "tones.passband_db", "about": "gain of a 10 kHz tone"},
    {"name": "phase_margin_integrator1", "figure": "stability.phase_margin_1_deg", "about": "OTA loop"},
    {"name": "function", "figure": "tones.passband_db", "about": "gain of a 10 kHz tone"},
    {"name": "attenuation_200k", "figure": "tones.attenuation_200k_db", "about": "attenuation of a 200 kHz tone"},
]


def test_table_is_read_by_its_header():
    table = read_table(TABLE)
    assert len(table) == 3
    assert table[2]["Row"] == "attenuation of a 200 kHz tone"
    assert table[2]["Worst"] == "41.5"
    assert table[2]["Status"] == "missed on the schematic"


@pytest.mark.parametrize(
    "text",
    [
        "",
        "no table here\n",
        "| Row | Limit | Worst | Unit |\n|---|---|---|---|\n| a | b | c | d |\n",
        TABLE.replace("|---|---|---|---|---|---|---|---|", "| x | x | x | x | x | x | x | x |"),
        TABLE + "| a row | with | too few cells |\n",
    ],
)
def test_garbled_table_fails(text):
    with pytest.raises(ValueError):
        read_table(text)


def test_rows_with_the_same_words_pair_in_configuration_order():
    matched = match_rows(read_table(TABLE), ROWS, "tones")
    assert [name for name, _ in matched] == ["function_typical", "function", "attenuation_200k"]


def test_a_row_of_another_bench_does_not_pair():
    table = read_table(TABLE.replace("attenuation of a 200 kHz tone", "OTA loop"))
    with pytest.raises(ValueError):
        match_rows(table, ROWS, "tones")


def make_run(tmp_path, table, log=None):
    folder = tmp_path / "run"
    (folder / "spec" / "tones" / "slow_1p08V_0C_temp_105.0").mkdir(parents=True)
    if table is not None:
        (folder / "spec" / "table.md").write_text(table)
    if log is not None:
        (folder / "spec" / "tones" / "slow_1p08V_0C_temp_105.0" / "run.log").write_text(log)
    return folder


def test_met_missed_and_no_figure_are_told_apart(tmp_path):
    table = TABLE.replace(
        "| 0.052 | dB | slow_1p08V_0C temp=105.0 | 0.052 | 0.052 | met on the schematic |\n|",
        "|  |  |  |  |  | not measured |\n|",
        1,
    )
    log = (
        "Using SPARSE 1.3 as Direct Linear Solver\n"
        'doAnalyses: TRAN:  Timestep too small; time = 3.2e-06, timestep = 2.5e-20: trouble with node "rst_n"\n'
        "tran simulation(s) aborted\n"
    )
    results = results_of_run("prefilter", "tones", CROSSINGS[0], make_run(tmp_path, table, log), ROWS)
    assert [r.row for r in results] == ["function_typical", "function", "attenuation_200k"]
    assert results[0].result.startswith("no figure: ")
    assert results[0].figure == ""
    assert "Timestep too small" in results[0].result
    assert results[1].result == "met"
    assert results[1].figure == "0.052 dB"
    assert results[2].result == "missed"
    assert results[2].limit == "at least 44"


def test_a_failed_post_script_gives_its_reason(tmp_path):
    table = TABLE.replace("| 41.5 | dB | slow_1p08V_0C temp=105.0 | 41.5 | 41.5 | missed on the schematic |",
                          "|  |  |  |  |  | not measured |")
    folder = make_run(tmp_path, table, "No. of Data Rows : 4001\n")
    (folder / "spec" / "tones" / "slow_1p08V_0C_temp_105.0" / "post.log").write_text(
        "tones.data: no falling crossing of 0.6\n"
    )
    results = results_of_run("prefilter", "tones", CROSSINGS[0], folder, ROWS)
    assert results[2].result == "no figure: tones.data: no falling crossing of 0.6"


def test_a_run_without_a_table_gives_no_figure(tmp_path):
    folder = make_run(tmp_path, None)
    (folder / "sim.log").write_text("signoff sim ...\nngspice: cannot open the deck\n")
    results = results_of_run("prefilter", "tones", CROSSINGS[0], folder, ROWS)
    assert len(results) == 1
    assert results[0].result == "no figure: ngspice: cannot open the deck"


def test_a_garbled_table_is_told_as_no_figure(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT_ROOT", tmp_path)
    folder = tmp_path / f"crossings-{CROSSINGS[0].key}-tones" / "spec"
    folder.mkdir(parents=True)
    (folder / "table.md").write_text("| Row | Status |\n|---|---|\n| x | met |\n")
    results = collect("prefilter", "tones", CROSSINGS[0], ROWS)
    assert len(results) == 1
    assert results[0].result.startswith("no figure: table header")


def test_configuration_rows_follow_their_includes(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "limits.toml").write_text(
        '[[spec]]\nname = "locked"\nfigure = "tones.passband_db"\nmin = -0.5\n'
    )
    (tmp_path / "own.toml").write_text(
        'include = "limits.toml"\n\n[[spec]]\nname = "own"\nfigure = "switch.ron_c_ns"\nmax = 15\n'
    )
    (tmp_path / "crossings.toml").write_text('include = "own.toml"\n')
    assert [row["name"] for row in config_rows("crossings.toml")] == ["locked", "own"]


@pytest.mark.parametrize(
    "text",
    ['include = "missing.toml"\n', "[[spec]]\nname = \n", '[[spec]]\nname = "no_figure"\n'],
)
def test_broken_configuration_fails(tmp_path, monkeypatch, text):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "crossings.toml").write_text(text)
    with pytest.raises(ValueError):
        config_rows("crossings.toml")


def test_document_counts_every_row_that_is_not_met():
    results = [
        RowResult("switch", "switch", "ss, 1.08 V, 105 C", "switch_conduction", "5.6 ns", "at most 15", "met"),
        RowResult("OTA", "stability", "ss, 1.08 V, 105 C", "phase_margin_integrator1", "55 deg", "at least 60", "missed"),
        RowResult("prefilter", "tones", "ss, 1.08 V, 105 C", "function", "", "at least -0.5", "no figure: stopped"),
    ]
    text = document(results)
    assert text.startswith(".. Generated by ``make crossings``")
    assert "1 of 3 rows were met." in text
    assert "     - no figure: stopped" in text


def test_an_extracted_netlist_is_named(tmp_path):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "kl_ota.schematic.spice").write_text("* kl_ota\n.subckt kl_ota a b\n")
    assert run_netlist(tmp_path) == "schematic"
    (tmp_path / "netlists" / "kl_integrator4.spice").write_text("* kl_integrator4, extracted by Magic\n")
    assert run_netlist(tmp_path) == "extracted kl_integrator4"


def test_revisions_are_told_once_each():
    def result(revision):
        return RowResult("switch", "switch", "ss", "switch_conduction", "5 ns", "at most 15", "met",
                         revision=revision)

    assert revision_sentence([result(""), result("")]) == "The runs did not record their revision."
    assert revision_sentence([result("commit a"), result("commit a")]) == "Every run was made at commit a."
    assert revision_sentence([result("commit b"), result("commit a"), result("commit b")]) == (
        "The runs were made at commit b and commit a."
    )
    dirty = " with changes not yet committed"
    assert revision_sentence([result("commit a" + dirty), result("commit b" + dirty)]) == (
        "The runs were made at commits a and b, each with changes not yet committed."
    )
