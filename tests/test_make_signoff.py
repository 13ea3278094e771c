"""make signoff: every configuration runs, the drawn cells first, and a failure fails at the end."""
import os
import stat
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# a stand-in for signoff on PATH: vanxo.toml fails, the drawn cells pass
FAKE = """#!/bin/sh
echo "stand-in signoff $*" >> "$CALLS"
case "$2" in
  *vanxo.toml) echo "SIGNOFF FAIL"; exit 1;;
  *) echo "SIGNOFF PASS";;
esac
"""


def run_make(tmp_path, fake):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    tool = bin_dir / "signoff"
    tool.write_text(fake)
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    env = dict(os.environ, PATH=f"{bin_dir}:{os.environ['PATH']}", CALLS=str(tmp_path / "calls"))
    # -o layout: the drawn cells are not rebuilt for this test
    return subprocess.run(["make", "--no-print-directory", "-o", "layout", "signoff", f"LOGS={tmp_path}"],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def test_every_configuration_runs_and_the_failure_comes_at_the_end(tmp_path):
    r = run_make(tmp_path, FAKE)
    assert r.returncode != 0
    calls = (tmp_path / "calls").read_text().split("\n")
    configs = [c.split()[-1] for c in calls if c]
    # the drawn cells before the whole macro, every one of them
    assert configs[-1] == "signoff/vanxo.toml"
    assert set(configs[:-1]) == {"signoff/xo_core.toml", "signoff/xo_varcap.toml"}
    times = (tmp_path / "signoff-times.txt").read_text().splitlines()
    assert len(times) == 3
    assert "signoff/vanxo.toml: SIGNOFF FAIL (exit 1) in" in times[-1]
    assert all("SIGNOFF PASS (exit 0)" in t for t in times[:-1])
    assert "a configuration failed" in r.stdout


def test_all_passing_passes(tmp_path):
    r = run_make(tmp_path, FAKE.replace("exit 1", "exit 0").replace("SIGNOFF FAIL", "SIGNOFF PASS"))
    assert r.returncode == 0, r.stdout + r.stderr
    assert (tmp_path / "signoff-times.txt").read_text().count("SIGNOFF PASS (exit 0)") == 3


def test_a_crash_without_a_verdict_fails(tmp_path):
    r = run_make(tmp_path, "#!/bin/sh\necho \"$*\" >> \"$CALLS\"\nexit 2\n")
    assert r.returncode != 0
    assert (tmp_path / "signoff-times.txt").read_text().count("(exit 2)") == 3
