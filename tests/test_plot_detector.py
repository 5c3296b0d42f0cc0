import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import detector_bench  # noqa: E402
import plot_detector  # noqa: E402


def write_run(folder, skip=None, garble=None):
    folder.mkdir(parents=True, exist_ok=True)
    for rate, parts in plot_detector.plan(folder).items():
        lines = []
        for index, error in enumerate([0.0] + detector_bench.sequence(parts)):
            values = dict(early=0.7 if error > 0 else 1e-7, clock_margin=100 + error)
            lines.append(f"frame {index} " + " ".join(f"{values.get(name, 0):g}" for name in detector_bench.COLUMNS))
        if garble is not None:
            lines[garble] = lines[garble].replace(" 0 ", " zero ", 1)
        if rate != skip:
            (folder / (f"detector_{rate:g}ghz".replace(".", "g") + ".log")).write_text(
                "\n".join(lines + ["detector_run_finished"]) + "\n")


def test_cycles_known_answer(tmp_path):
    folder = tmp_path / "ss"
    write_run(folder)
    errors, early, margin = plot_detector.cycles(folder, 5.0)
    assert 70 in errors and -70 in errors and 0.05 in errors
    assert np.all((early > 0.35) == (errors > 0))
    assert margin == pytest.approx(100 + errors)
    errors, _, _ = plot_detector.cycles(folder, 2.5)
    assert list(errors) == detector_bench.sequence(["smallest"])


def test_other_corners_run_one_rate(tmp_path):
    assert list(plot_detector.plan(tmp_path / "tt")) == [5.0]
    assert sorted(plot_detector.plan(tmp_path / "ss")) == [2.5, 5.0]


def test_picture_is_written(tmp_path):
    for corner in ("tt", "ss"):
        write_run(tmp_path / corner)
    picture = tmp_path / "characteristic.png"
    plot_detector.main(picture, tmp_path / "tt", tmp_path / "ss")
    assert picture.stat().st_size > 1000


@pytest.mark.parametrize("skip, garble", [(2.5, None), (None, 3)])
def test_missing_or_garbled_run_fails(tmp_path, skip, garble):
    write_run(tmp_path / "ss", skip=skip, garble=garble)
    with pytest.raises(SystemExit):
        plot_detector.main(tmp_path / "characteristic.png", tmp_path / "ss")
