"""Coupling margin bench tests"""

import numpy as np
import pytest

from benches import coupling, lane
from model import params as model_params
from model.link import Codes
from putik.spice import SpiceError


# search on a stand-in link

def stand_in(lowest, tried=None):
    def passes(scale):
        if tried is not None:
            tried.append(round(scale, 6))
        return scale >= lowest
    return passes


@pytest.mark.parametrize("lowest", [0.637, 0.5, 0.2013, 0.905, 0.995, 0.05])
def test_search_finds_the_lowest_passing_scale_within_a_hundredth(lowest):
    tried = []
    found, failing = coupling.search(stand_in(lowest, tried))
    assert lowest <= found < lowest + 0.01 + 1e-9
    assert failing == pytest.approx(found - 0.01)
    assert failing < lowest
    assert tried[0] == 1.0
    print(f"lowest {lowest}: {found:.2f} after {len(tried)} scales")


def test_search_runs_both_ends_of_its_bracket():
    tried = []
    coupling.search(stand_in(0.3, tried))
    assert tried[:3] == [1.0, 0.5, 0.25]


def test_search_fails_when_the_link_fails_at_full_coupling():
    with pytest.raises(coupling.CouplingError, match="fails at a coupling of 1"):
        coupling.search(stand_in(1.2))


def test_search_fails_when_nothing_fails():
    with pytest.raises(coupling.CouplingError, match="still passes"):
        coupling.search(stand_in(0.0))


# the limit just below the lowest passing scale

def link_with(clock_limit, data_limit):
    """Outcomes of a stand-in link whose clock stops below one scale and whose data fails below another."""
    def outcome(scale):
        clock_runs = scale >= clock_limit
        return {"scale": scale, "clock_runs": clock_runs, "passed": clock_runs and scale >= data_limit}
    return outcome


@pytest.mark.parametrize("clock_limit, data_limit, expected", [(0.62, 0.48, "clock"), (0.48, 0.62, "data")])
def test_the_limit_is_named_in_both_orders(clock_limit, data_limit, expected):
    outcome = link_with(clock_limit, data_limit)
    found, failing = coupling.search(lambda scale: outcome(scale)["passed"])
    assert found == pytest.approx(max(clock_limit, data_limit))
    assert coupling.limit_of(outcome(failing)) == expected


def test_a_passing_scale_has_no_limit():
    with pytest.raises(coupling.CouplingError):
        coupling.limit_of({"scale": 0.8, "clock_runs": True, "passed": True})


# the bench as a whole on a stand-in link

@pytest.fixture
def bench(monkeypatch, tmp_path):
    params = model_params.synthetic()
    monkeypatch.setattr(coupling, "bench_inputs", lambda args, cells, name: (
        {"name": "tt", "vdd": 0.7}, "", "", "", tmp_path))
    monkeypatch.setattr(coupling, "measure_blocks", lambda *args: params)

    def use(data_lowest):
        # the clock runs where the lobe clears both thresholds, the data passes above data_lowest
        def evaluate(params, scale, folder, bits):
            clock = params["clock"]
            clock_runs = scale * clock["lobe"] >= max(clock["threshold"], clock["startup_threshold"])
            passed = clock_runs and scale >= data_lowest
            return {"scale": scale, "clock_runs": clock_runs, "trained": passed, "errors": 0 if passed else None,
                    "codes": Codes(4, 4, 22, 26) if passed else None, "passed": passed,
                    "cpu_train_s": 1.0, "cpu_run_s": 0.5}
        monkeypatch.setattr(coupling, "evaluate", evaluate)
    return use


def printed_figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_the_bench_prints_a_data_limit_and_its_figures(bench, capsys):
    bench(0.62)
    coupling.main(["--bits", "2000"])
    printed = printed_figures(capsys)
    assert float(printed["coupling_min"]) == pytest.approx(0.62)
    assert float(printed["coupling_fail"]) == pytest.approx(0.61)
    assert printed["limit"] == "data"
    assert float(printed["coupling_min_data"]) == pytest.approx(0.62)
    # synthetic lobe 220 mV against a settled threshold of 90.2 mV and a start-up one of 121 mV
    assert float(printed["clock_scale_min"]) == pytest.approx(0.55)
    assert float(printed["clock_margin_startup_mv"]) == pytest.approx(0.62 * 220 - 121, abs=0.01)
    assert float(printed["clock_margin_settled_mv"]) == pytest.approx(0.62 * 220 - 90.2, abs=0.01)
    assert np.isfinite(float(printed["margin_even_mv"])) and np.isfinite(float(printed["ber_log10"]))


def test_the_bench_prints_a_clock_limit_and_the_data_margin_alone(bench, capsys):
    bench(0.43)
    coupling.main(["--bits", "2000"])
    printed = printed_figures(capsys)
    assert float(printed["coupling_min"]) == pytest.approx(0.55)
    assert printed["limit"] == "clock"
    assert float(printed["fail_clock_margin_startup_mv"]) == pytest.approx(0.54 * 220 - 121, abs=0.01)
    assert float(printed["coupling_min_data"]) == pytest.approx(0.43)
    assert float(printed["coupling_fail_data"]) == pytest.approx(0.42)


def test_a_link_that_fails_at_full_coupling_fails_the_bench(bench):
    bench(1.5)
    with pytest.raises(coupling.CouplingError):
        coupling.main(["--bits", "2000"])


def test_the_bench_exits_non_zero_on_a_failed_search(bench, monkeypatch):
    bench(1.5)
    monkeypatch.setattr("sys.argv", ["coupling.py", "--bits", "2000"])
    with pytest.raises(SystemExit) as exit_info:
        coupling.run()
    assert exit_info.value.code == 1


def test_a_training_that_cannot_run_fails_the_bench(bench, monkeypatch):
    def broken(params, scale, folder, bits):
        raise coupling.SimulationError("case train wrote no result")
    monkeypatch.setattr(coupling, "evaluate", broken)
    monkeypatch.setattr("sys.argv", ["coupling.py", "--bits", "2000"])
    with pytest.raises(SystemExit) as exit_info:
        coupling.run()
    assert exit_info.value.code == 1


# clock margins

def test_clock_margins_scale_the_lobe_and_need_both_thresholds():
    params = model_params.synthetic()
    link = coupling.LinkModel(coupling.at_scale(params, 0.8), noise_mv=0.0)
    margins = coupling.clock_margins(link)
    assert margins["startup"] == pytest.approx(0.8 * 0.22 - 0.55 * 0.22)
    assert margins["settled"] == pytest.approx(0.8 * 0.22 - 0.41 * 0.22)
    del params["clock"]["startup_threshold"]
    with pytest.raises(model_params.ParamsError):
        coupling.clock_margins(coupling.LinkModel(params, noise_mv=0.0))


def test_without_the_clock_limit_the_clock_runs_at_every_scale():
    params = coupling.without_clock_limit(model_params.synthetic())
    for scale in (0.01, 0.3, 1.0):
        assert coupling.LinkModel(coupling.at_scale(params, scale), noise_mv=0.0).clock_runs
    assert not coupling.LinkModel(coupling.at_scale(model_params.synthetic(), 0.54), noise_mv=0.0).clock_runs


# table of the corners

FIGURES = {"coupling_min": 0.74, "coupling_fail": 0.73, "limit": "clock", "coupling_min_data": 0.41,
           "ber_log10": -14.25, "margin_even_mv": 60.5, "margin_odd_mv": 58.25, "clock_margin_startup_mv": 1.5,
           "clock_margin_settled_mv": 20.0, "cpu_s": 612.0}


def write_outputs(folder, figures=FIGURES, status=0, corners=coupling.CORNERS):
    for corner in corners:
        lines = [f"# coupling: corner {corner}"] + [f"{key} = {value}" for key, value in figures.items()]
        if status is not None:
            lines.append(f"coupling exit status {status}")
        (folder / f"{corner}.txt").write_text("\n".join(lines) + "\n")


def test_the_table_holds_every_corner(tmp_path):
    write_outputs(tmp_path)
    text, failed = coupling.table(tmp_path)
    assert failed == []
    assert "| ss_hot | 0.74 | clock | 0.41 | -14.2 | 60.5 / 58.2 | 1.5 / 20.0 | 612 |" in text


def test_the_table_reads_a_failed_corner_as_failed(tmp_path):
    write_outputs(tmp_path)
    write_outputs(tmp_path, status=1, corners=["ff_hot"])
    text, failed = coupling.table(tmp_path)
    assert failed == ["ff_hot"]
    assert "| ff_hot | failed |" in text


@pytest.mark.parametrize("change", [{"ber_log10": "nan"}, {"margin_odd_mv": "twelve"}, {"limit": "both"}])
def test_a_garbled_figure_fails_the_table(tmp_path, change):
    write_outputs(tmp_path, figures={**FIGURES, **change})
    with pytest.raises(coupling.CouplingError):
        coupling.table(tmp_path)


def test_a_missing_output_or_exit_status_fails_the_table(tmp_path):
    write_outputs(tmp_path, corners=coupling.CORNERS[:4])
    with pytest.raises(coupling.CouplingError, match="no output"):
        coupling.table(tmp_path)
    write_outputs(tmp_path, status=None)
    with pytest.raises(coupling.CouplingError, match="exit status"):
        coupling.table(tmp_path)


# the lane's channel at a coupling scale

CHANNEL = """* hand-written channel
.subckt coil_channel txc_p txc_n txk_p txk_n rxc_p rxc_n rxk_p rxk_n vss
Ltxc1 txc_p txc_n 1e-9
Ltxk1 txk_p txk_n 1e-9
Lrxc1 rxc_p rxc_n 1e-9
Lrxk1 rxk_p rxk_n 1e-9
Leddy0r11 vss eddy0r1x 1e-10
Reddy0r11 eddy0r1x vss '2*rscale'
* coupling
Ktxc1_txk1 Ltxc1 Ltxk1 -0.01200000
Ktxc1_rxc1 Ltxc1 Lrxc1 0.24000000
Ktxc1_rxk1 Ltxc1 Lrxk1 -0.01000000
Ktxk1_rxc1 Ltxk1 Lrxc1 -0.00800000
Ktxk1_rxk1 Ltxk1 Lrxk1 0.23000000
Krxc1_rxk1 Lrxc1 Lrxk1 -0.00600000
Ktxc1_eddy0r11 Ltxc1 Leddy0r11 0.54000000
Krxc1_eddy0r11 Lrxc1 Leddy0r11 0.30000000
.ends coil_channel
"""


def couplings(text):
    return {fields[0]: float(fields[3]) for fields in (line.split() for line in text.splitlines())
            if fields and fields[0].startswith("K")}


def test_couplings_between_the_dies_are_scaled_and_those_within_a_die_are_not():
    before = couplings(CHANNEL)
    after = couplings(lane.coupled_channel(CHANNEL, 0.7))
    across = {"Ktxc1_rxc1", "Ktxc1_rxk1", "Ktxk1_rxc1", "Ktxk1_rxk1", "Krxc1_eddy0r11"}
    for name, value in before.items():
        expected = 0.7 * value if name in across else value
        assert after[name] == pytest.approx(expected, abs=1e-8), name
    assert after["Ktxk1_rxc1"] < 0


def test_the_scaled_channel_keeps_every_other_line():
    scaled = lane.coupled_channel(CHANNEL, 0.5).splitlines()
    original = CHANNEL.splitlines()
    assert len(scaled) == len(original)
    assert [a for a in original if not a.startswith("K")] == [b for b in scaled if not b.startswith("K")]


def test_the_scaled_channel_stays_passive():
    names = ["Ltxc1", "Ltxk1", "Lrxc1", "Lrxk1", "Leddy0r11"]
    values = {"Ltxc1": 1e-9, "Ltxk1": 1e-9, "Lrxc1": 1e-9, "Lrxk1": 1e-9, "Leddy0r11": 1e-10}
    for scale in (1.0, 0.5, 0.1):
        matrix = np.diag([values[n] for n in names])
        for line in lane.coupled_channel(CHANNEL, scale).splitlines():
            if line.startswith("K"):
                _, a, b, k = line.split()
                i, j = names.index(a), names.index(b)
                matrix[i, j] = matrix[j, i] = float(k) * np.sqrt(values[a] * values[b])
        assert np.all(np.linalg.eigvalsh(matrix) > 0)


@pytest.mark.parametrize("line", ["Ktxc1_rxc1 Ltxc1 Lrxc1", "Ktxc1_rxc1 Ltxc1 Lrxc1 0.2x",
                                  "Ktxc1_rxc1 Ltxc1 Lrxc1 1.5", "Ktxc1_foo1 Ltxc1 Lfoo1 0.1"])
def test_a_garbled_coupling_line_fails(line):
    with pytest.raises(SpiceError):
        lane.coupled_channel(CHANNEL.replace("Ktxc1_rxc1 Ltxc1 Lrxc1 0.24000000", line), 0.8)


def test_a_channel_without_couplings_between_the_dies_fails():
    within = "\n".join(line for line in CHANNEL.splitlines()
                       if not line.startswith("K") or line.startswith(("Ktxc1_txk1", "Krxc1_rxk1")))
    with pytest.raises(SpiceError):
        lane.coupled_channel(within, 0.8)


def test_the_lane_model_takes_the_scale(tmp_path):
    params = model_params.synthetic()
    path = tmp_path / "params.json"
    model_params.save(params, path)
    scaled, scaled_path = lane.with_coupling(params, path, 0.8)
    assert scaled["coupling"] == 0.8
    assert model_params.load(scaled_path)["coupling"] == 0.8
    assert model_params.load(path)["coupling"] == 1.0


def test_a_scale_past_what_the_inductances_allow_fails():
    tight = CHANNEL.replace("Ktxc1_eddy0r11 Ltxc1 Leddy0r11 0.54000000", "Ktxc1_eddy0r11 Ltxc1 Leddy0r11 0.97000000")
    lane.coupled_channel(tight, 1.0)
    with pytest.raises(SpiceError, match="not positive definite"):
        lane.coupled_channel(tight, 3.0)
    with pytest.raises(SpiceError, match="not below 1"):
        lane.coupled_channel(CHANNEL, 4.0)


def test_a_garbled_inductor_line_fails():
    with pytest.raises(SpiceError):
        lane.coupled_channel(CHANNEL.replace("Lrxc1 rxc_p rxc_n 1e-9", "Lrxc1 rxc_p rxc_n 1e-9x"), 0.8)
    with pytest.raises(SpiceError):
        lane.coupled_channel(CHANNEL.replace("Lrxk1 rxk_p rxk_n 1e-9\n", ""), 0.8)


@pytest.mark.parametrize("value", ["0", "-0.5", "1.3", "abc"])
def test_the_lane_refuses_a_coupling_outside_its_range(monkeypatch, value):
    monkeypatch.setattr("sys.argv", ["lane.py", "--coupling", value])
    with pytest.raises(SystemExit):
        lane.setting()
