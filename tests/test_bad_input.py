"""Bad input to the project's commands gives a clear error and a non-zero exit."""
import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


def make(*args, env_drop=(), **env_set):
    env = {k: v for k, v in os.environ.items() if k not in env_drop}
    env.update(env_set)
    return subprocess.run(["make", "--no-print-directory", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_unknown_corner():
    r = make("loop", "CORNER=xx")
    assert r.returncode != 0
    assert "CORNER=xx is not one of: tt ss ff" in r.stderr


def test_missing_pdk_root():
    r = make("netlist", env_drop=("PDK_ROOT",))
    assert r.returncode != 0
    assert "PDK_ROOT is not set" in r.stderr


def test_pdk_root_without_kit(tmp_path):
    r = make("netlist", PDK_ROOT=str(tmp_path))
    assert r.returncode != 0
    assert "holds no ihp-sg13g2 kit" in r.stderr


def test_wrong_kit_name():
    r = make("loop", "KIT=nokit")
    assert r.returncode != 0
    assert "kit 'nokit' is not Woolatch's" in r.stderr


def test_model_unknown_corner():
    r = make("model", "CORNER=xx")
    assert r.returncode != 0
    assert "CORNER=xx is not one of: tt ss ff" in r.stderr


def test_model_bench_outside_signoff():
    # the bench needs signoff's header and netlist: run alone it stops with a clear error and a non-zero exit
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([str(ROOT / "build/venv/bin/python"), "benches/model_bench.py"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert "is not set: run this bench through signoff" in r.stderr
