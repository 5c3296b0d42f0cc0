import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import detector_bench  # noqa: E402
import plot_detector  # noqa: E402


def write_run(folder, skip=None, garble=None):
    for rate in detector_bench.RATES_GHZ:
        errors = detector_bench.dead_zone_sequence()
        if rate == 5.0:
            errors += detector_bench.reach_sequence(1e-9 / rate)
        lines = []
        for index, error in enumerate([0.0] + errors):
            early = 0.7 if error > 0 else 1e-7
            lines.append(f"cycle {index} {early} 20 21 35 {100 + error:g} 90 80")
        if garble is not None:
            lines[garble] = lines[garble].replace(" 35 ", " thirty-five ")
        if rate != skip:
            name = f"detector_{rate:g}ghz".replace(".", "g") + ".log"
            (folder / name).write_text("\n".join(lines + ["detector_run_finished"]) + "\n")


def test_cycles_known_answer(tmp_path):
    write_run(tmp_path)
    errors, early, margin = plot_detector.cycles(tmp_path, 5.0)
    assert 0 not in errors and 70 in errors and -70 in errors
    assert np.all((early > 0.35) == (errors > 0))
    assert margin == pytest.approx(100 + errors)
    errors, early, margin = plot_detector.cycles(tmp_path, 2.5)
    assert sorted(errors) == sorted(detector_bench.dead_zone_sequence())


def test_picture_is_written(tmp_path):
    write_run(tmp_path)
    picture = tmp_path / "characteristic.png"
    plot_detector.main(picture, tmp_path)
    assert picture.stat().st_size > 1000


@pytest.mark.parametrize("skip, garble", [(2.5, None), (None, 3)])
def test_missing_or_garbled_run_fails(tmp_path, skip, garble):
    write_run(tmp_path, skip=skip, garble=garble)
    with pytest.raises(SystemExit):
        plot_detector.main(tmp_path / "characteristic.png", tmp_path)
