# ----------------------------------------------------------------------------
# test_noise.py  Loop path noise from a written noise run
# ----------------------------------------------------------------------------

import math

import pytest

from easmix import noise, post
from easmix.measure import MeasureError


def write_raw(path, vectors, points=1):
    names = ["frequency"] + list(vectors)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    lines.append(" 0\t1.000000e+04")
    lines += [f"\t{value:.9e}" for value in vectors.values()]
    path.write_text("\n".join(lines) + "\n")


def run(amplifier, sense, total=None):
    vectors = {
        "onoise_spectrum": total if total is not None else math.hypot(amplifier, sense),
        "onoise.m.xdut.xerramp.xps.msky130_fd_pr__pfet_01v8": amplifier,
        "onoise.m.xdut.xerramp.xps.msky130_fd_pr__pfet_01v8.id": amplifier,
        "onoise_r.xdut.xcore.xrsp.x0.rbody": sense,
        "onoise_r.xdut.xcore.xrsp.x0.rbody_thermal": sense,
        "onoise_rrfp": 0.0,
    }
    return vectors


def test_known_paths(tmp_path, capsys):
    write_raw(tmp_path / "noise_closed.raw", run(12e-9, 5e-9))
    assert post.main(["noise", "--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "top path: erramp" in printed
    assert float(printed.split("erramp_nv =")[1].split()[0]) == pytest.approx(12.0, rel=1e-4)
    assert float(printed.split("sense_nv =")[1].split()[0]) == pytest.approx(5.0, rel=1e-4)


def test_top_path_in_both_orders(tmp_path, capsys):
    write_raw(tmp_path / "noise_closed.raw", run(5e-9, 12e-9))
    assert post.main(["noise", "--dir", str(tmp_path)]) == 0
    assert "top path: sense, 12.00" in capsys.readouterr().out


def test_shift_sides(tmp_path):
    vectors = {"onoise_spectrum": math.hypot(3e-9, 4e-9),
               "onoise.m.xdut.xshift.xfs.msky130_fd_pr__nfet_01v8_lvt": 3e-9,
               "onoise.m.xdut.xshift.xsr.msky130_fd_pr__nfet_01v8": 4e-9}
    paths = noise.path_noise(vectors)
    assert paths["sense_follower"] == pytest.approx(3e-9)
    assert paths["reference_follower"] == pytest.approx(4e-9)


def test_paths_that_miss_the_total_fail(tmp_path):
    write_raw(tmp_path / "noise_closed.raw", run(12e-9, 5e-9, total=26e-9))
    assert post.main(["noise", "--dir", str(tmp_path)]) == 1


def test_source_with_no_path_fails():
    vectors = {"onoise_spectrum": 1e-9, "onoise.m.xdut.xshift.xmid.msky130_fd_pr__nfet_01v8": 1e-9}
    with pytest.raises(MeasureError, match="no path"):
        noise.path_noise(vectors)


def test_missing_file_fails(tmp_path):
    assert post.main(["noise", "--dir", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    write_raw(tmp_path / "noise_closed.raw", run(12e-9, 5e-9))
    text = (tmp_path / "noise_closed.raw").read_text().replace("1.200000000e-08", "1.2e-08x")
    (tmp_path / "noise_closed.raw").write_text(text)
    assert post.main(["noise", "--dir", str(tmp_path)]) == 1


def test_sweep_instead_of_point_fails(tmp_path):
    write_raw(tmp_path / "noise_closed.raw", run(12e-9, 5e-9), points=2)
    with pytest.raises(MeasureError, match="points"):
        noise.read_raw_point(tmp_path / "noise_closed.raw")
