# ==========================================================================
#  test_ci_kit.py : .ci/run stops without the kit or ORFS
# ==========================================================================
import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def ci(environment):
    return subprocess.run(["bash", os.path.join(ROOT, ".ci", "run")], env=environment,
                          capture_output=True, text=True, timeout=60)


def test_unset_pdk_root_stops():
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    done = ci(environment)
    assert done.returncode != 0
    assert "PDK_ROOT is not set" in done.stderr


def test_empty_pdk_root_stops():
    done = ci(dict(os.environ, PDK_ROOT=""))
    assert done.returncode != 0
    assert "PDK_ROOT is not set" in done.stderr


def test_pdk_root_without_sky130a_stops(tmp_path):
    kit = tmp_path / "nokit"
    (kit / "sky130A" / "libs.tech").mkdir(parents=True)
    done = ci(dict(os.environ, PDK_ROOT=str(kit)))
    assert done.returncode != 0
    assert f"PDK_ROOT={kit} holds no sky130A" in done.stderr


def test_flow_home_without_orfs_stops(tmp_path):
    done = ci(dict(os.environ, FLOW_HOME=str(tmp_path / "noflow")))
    assert done.returncode != 0
    assert "FLOW_HOME must name ORFS's flow folder" in done.stderr


def test_unset_flow_home_stops():
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    done = ci(environment)
    assert done.returncode != 0
    assert "FLOW_HOME must name ORFS's flow folder" in done.stderr
