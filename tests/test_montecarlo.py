import json
import math

import numpy as np
import pytest

from sikquad import model, montecarlo

from test_model import biquad


def test_the_same_seed_gives_the_same_draws_and_another_seed_others():
    spread = montecarlo.Spread(rx_common=0.01, rx_own=0.005)
    first = montecarlo.run(biquad(m=1.0), spread, 12, seed=7)
    again = montecarlo.run(biquad(m=1.0), spread, 12, seed=7)
    other = montecarlo.run(biquad(m=1.0), spread, 12, seed=8)
    for key in first:
        assert np.array_equal(first[key], again[key])
    assert not np.array_equal(first["untrimmed_lo"], other["untrimmed_lo"])


def test_zero_sigma_gives_no_spread():
    result = montecarlo.run(biquad(m=1.0), montecarlo.Spread(rx_common=0.0, rx_own=0.0, mim=False), 5, seed=1)
    for key in ("untrimmed_lo", "untrimmed_hi", "code"):
        assert np.ptp(result[key]) == 0.0


def test_common_rx_moves_f0_by_its_sigma_and_own_rx_by_less():
    common = montecarlo.run(biquad(m=1.0), montecarlo.Spread(0.02, 0.0, mim=False), 200, seed=3)
    own = montecarlo.run(biquad(m=1.0), montecarlo.Spread(0.0, 0.02, mim=False), 200, seed=3)
    # f0 ~ 1 / sqrt(Rx_a Rx_b): a shared error moves f0 fully, two own errors by 1/sqrt(2)
    assert np.std(common["untrimmed_lo"]) == pytest.approx(2.0, rel=0.15)
    ratio = np.std(own["untrimmed_lo"]) / np.std(common["untrimmed_lo"])
    assert ratio == pytest.approx(1 / math.sqrt(2), rel=0.15)


def test_rx_sigmas_split_common_and_own():
    base = np.array([1.00, 1.02, 0.98, 1.01, 0.99, 1.03, 0.97])
    common, own = montecarlo.rx_sigmas(1000 * base, 1000 * base)
    assert own == pytest.approx(0.0, abs=1e-12)
    assert common == pytest.approx(np.std(base / base.mean(), ddof=1), rel=1e-9)
    # opposite errors: nothing shared
    common, own = montecarlo.rx_sigmas(1000 * base, 1000 * (2 - base))
    assert common == pytest.approx(0.0, abs=1e-9)
    assert own > 0.015
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.rx_sigmas([1000.0, 1010.0], [1000.0, 990.0])


def test_mim_sigma_from_the_kit_s_area_law():
    # 2 pF is 1000 um^2: 2.8 % / sqrt(1000)
    assert montecarlo.mim_sigma(2e-12) == pytest.approx(0.028 / math.sqrt(1000))
    assert montecarlo.mim_sigma(8e-12) == pytest.approx(montecarlo.mim_sigma(2e-12) / 2)


def test_a_missing_conveyor_run_fails(tmp_path, capsys):
    model_run = tmp_path / "model" / "spec" / "model" / "tt"
    model_run.mkdir(parents=True)
    (model_run / "model_parameters.json").write_text(json.dumps(model.parameters(biquad(m=1.0))))
    code = montecarlo.main([str(tmp_path / "model"), str(tmp_path / "nothing"), str(tmp_path / "nothing"),
                            str(tmp_path / "mc.png"), "--draws", "4"])
    assert code == 1
    assert "tt samples of conveyor" in capsys.readouterr().err
    assert not (tmp_path / "mc.png").exists()


def test_a_garbled_sample_log_fails(tmp_path, capsys):
    model_run = tmp_path / "model" / "spec" / "model" / "tt"
    model_run.mkdir(parents=True)
    (model_run / "model_parameters.json").write_text(json.dumps(model.parameters(biquad(m=1.0))))
    for k in (1, 2, 3):
        folder = tmp_path / "conv" / "spec" / "conveyor" / f"tt_sample_{k}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text("rx_ohm = 1800\nrx2_ohm = not a number\n")
    code = montecarlo.main([str(tmp_path / "model"), str(tmp_path / "conv"), str(tmp_path / "conv"),
                            str(tmp_path / "mc.png"), "--draws", "4"])
    assert code == 1
    assert "no figure rx2_ohm" in capsys.readouterr().err


def test_trimmable_share_counts_each_range_and_failed_trims_out():
    result = {"trimmed_lo": np.array([0.5, -2.9, 3.5, np.nan]), "trimmed_hi": np.array([3.1, 1.0, 0.0, 0.0]),
              "code": np.array([30.0, 31.0, 32.0, np.nan])}
    assert montecarlo.trimmable_share(result, ("lo",)) == pytest.approx(0.5)
    assert montecarlo.trimmable_share(result, ("hi",)) == pytest.approx(0.75)
    assert montecarlo.trimmable_share(result) == pytest.approx(0.25)
