"""Doubled wire load table tests"""

import pytest

from benches import wire2_table

FIGURES = {
    "errors": 0, "bits": 158, "bits_simulated": 160, "pulse_min_mv": 130.25, "margin_even_mv": 140.0,
    "margin_odd_mv": 120.5, "model_margin_even_mv": 150.0, "model_margin_odd_mv": 130.0,
    "margin_error_pct": 7.8838, "energy_pj_per_bit": 0.41234, "code_trim_e": 3, "code_trim_o": 5,
    "code_dly_e": 20, "code_dly_o": 22, "room_dly_e": 20, "room_dly_o": 22, "offset_trimmed_even_mv": 0.512,
    "offset_trimmed_odd_mv": -1.25, "aperture_centroid_ps": 14.2, "cpu_blocks_s": 300.4, "cpu_train_s": 16.2,
    "cpu_lane_s": 900.6, "cpu_s": 1217.2,
}
SWEEP = {"delay_step_max_ps": 9.125, "delay_step_min_ps": 2.5, "delay_range_ps": 380.0,
         "delay_delay_min_ps": 160.0, "duty_shift_pct": 1.5, "cpu_delay_s": 140.0}


def output(figures=FIGURES, sweep=SWEEP, status=0, tail=""):
    lines = ["# lane: corner tt, run folder build/wire2/tt", "# lane: block runs for the model"]
    lines += [f"{key} = {value}" for key, value in figures.items()]
    lines += ["# lane: delay line over all 64 codes at wire_dly 2"]
    lines += [f"{key} = {value}" for key, value in sweep.items()]
    lines += [tail] if tail else []
    lines += [f"lane exit status {status}"] if status is not None else []
    return "\n".join(lines) + "\n"


# reading one output

def test_a_clean_output_ran_through_with_its_figures():
    figures, reason = wire2_table.outcome(output())
    assert reason is None
    assert figures["pulse_min_mv"] == 130.25
    assert figures["delay_range_ps"] == 380.0


def test_a_failed_lane_keeps_its_reason_and_figures():
    text = output(sweep={}, status=1, tail="lane bench failed: delay sweep: no settled edge for codes [63]")
    figures, reason = wire2_table.outcome(text)
    assert reason == "delay sweep: no settled edge for codes [63]"
    assert figures["errors"] == 0


def test_a_cut_output_is_failed():
    assert wire2_table.outcome(output(status=None))[1] == "the output ends without an exit status"
    cut = {key: value for key, value in FIGURES.items() if key != "margin_odd_mv"}
    assert wire2_table.outcome(output(figures=cut))[1] == "no figure margin_odd_mv"
    assert wire2_table.outcome(output(status=2))[1] == "the lane exited with status 2"


def test_a_traceback_is_a_reason():
    text = output(figures={}, sweep={}, status=1, tail="RuntimeError: training stalled")
    assert wire2_table.outcome(text)[1] == "RuntimeError: training stalled"


# garbled outputs

@pytest.mark.parametrize("line", ["pulse_min_mv = twelve", "pulse_min_mv = nan", "pulse_min_mv = inf", "errors = 0",
                                  "lane exit status 0"])
def test_a_garbled_output_fails(line):
    with pytest.raises(wire2_table.TableError):
        wire2_table.parse(output() + line + "\n")


def test_a_garbled_folder_fails_the_script(tmp_path, capsys):
    (tmp_path / "tt.txt").write_text(output(tail="margin_even_mv = 1.2.3"))
    assert wire2_table.main([str(tmp_path), "--corners", "tt"]) == 1
    assert "wire2_table failed" in capsys.readouterr().err


def test_a_missing_corner_fails_the_script(tmp_path):
    (tmp_path / "tt.txt").write_text(output())
    assert wire2_table.main([str(tmp_path), "--corners", "tt", "ss_hot"]) == 1


# tables

def test_known_answer_rows(tmp_path, capsys):
    (tmp_path / "tt.txt").write_text(output())
    (tmp_path / "ss_hot.txt").write_text(output(sweep={}, status=1, tail="lane bench failed: ck2_rx stops"))
    assert wire2_table.main([str(tmp_path), "--corners", "tt", "ss_hot"]) == 0
    text = capsys.readouterr().out
    assert ("| tt | exited 0 | 0 / 158 | 142.2 → 130.2 | 151.1 → 140.0 | 140.7 → 120.5 | 150.0 / 130.0 "
            "| 5.2 → 7.9 | 0.399 → 0.412 |") in text
    assert "| ss_hot | failed: ck2_rx stops |" in text
    assert ("| tt | 3 / 4 → 3 / 5 | 24 / 27 → 20 / 22 | 24 / 27 → 20 / 22 | 0.51 / -1.25 | 4.73 → 9.12 "
            "| 1.68 → 2.50 | 216.0 → 380.0 | 160.0 | 300, 16, 901, 140 |") in text
    assert "| Largest delay step (ps) | 8 or less | 4.73 | 9.12 | tt | no |" in text
    assert "| Pulse at the sampling instant (mV) | 50 or more | 142.2 | 130.2 | tt | yes |" in text
    assert "| Sampling margin, both amplifiers (mV) |  | 140.7 | 120.5 | tt |  |" in text
    assert "| Delay codes to the line's nearer end |  | 24 | 20 | tt |  |" in text
    assert "| Corners whose lane failed | none | | ss_hot | | no |" in text


def test_run11_worst_needs_every_corner_or_its_worst_corner(tmp_path, capsys):
    for corner in ("tt", "ss_cold"):
        (tmp_path / f"{corner}.txt").write_text(output())
    assert wire2_table.main([str(tmp_path), "--corners", "tt", "ss_cold"]) == 0
    text = capsys.readouterr().out
    assert "| Largest delay step (ps) | 8 or less |  | 9.12 |" in text
    assert "| PRBS7 bits compared | 127 or more | 157 | 158 |" in text
    assert ("| ss_cold | 9 / 32 → 3 / 5 | 36 / 40 → 20 / 22 | 27 / 23 → 20 / 22 | 0.51 / -1.25 | 9.12 | 2.50 "
            "| 380.0 |") in text

    # run 11's largest step stands once its worst corner is counted
    (tmp_path / "ss_hot.txt").write_text(output())
    assert wire2_table.main([str(tmp_path), "--corners", "tt", "ss_hot"]) == 0
    assert "| Largest delay step (ps) | 8 or less | 5.50 | 9.12 |" in capsys.readouterr().out


def test_update_replaces_only_the_marked_block(tmp_path):
    record = tmp_path / "wire2.md"
    record.write_text(f"# Title\n\nBefore.\n\n{wire2_table.BEGIN}\nold\n{wire2_table.END}\n\nAfter.\n")
    wire2_table.update(record, "new\n")
    assert record.read_text() == f"# Title\n\nBefore.\n\n{wire2_table.BEGIN}\nnew\n{wire2_table.END}\n\nAfter.\n"
    bare = tmp_path / "bare.md"
    bare.write_text("# Title\n")
    with pytest.raises(wire2_table.TableError):
        wire2_table.update(bare, "new\n")
