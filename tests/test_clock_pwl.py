import subprocess
import sys

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import clock_pwl  # noqa: E402


def test_edges_fall_at_the_period_and_time_only_grows():
    points = clock_pwl.points(3)
    times = [time for time, _ in points]
    assert times == sorted(times) and len(set(times)) == len(times)
    rises = [time for (time, share), (_, before) in zip(points[1:], points) if share > before and before == 0]
    falls = [time for (time, share), (_, before) in zip(points[1:], points) if share < before and before == 1]
    assert rises == [501, 1501, 2501]
    assert falls == [991, 1991, 2991]
    assert points[-1] == (2991, 0)


def test_the_burst_file_is_what_the_generator_writes(tmp_path):
    out = tmp_path / "burst.spice"
    subprocess.run([sys.executable, ROOT / "tools/clock_pwl.py", "--cycles", "16", "-o", out], check=True)
    assert out.read_text() == (ROOT / "benches/clock_burst.spice").read_text()


def test_a_burst_needs_a_cycle(tmp_path):
    done = subprocess.run([sys.executable, ROOT / "tools/clock_pwl.py", "--cycles", "0", "-o", tmp_path / "x"], capture_output=True, text=True)
    assert done.returncode != 0
