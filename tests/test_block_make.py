# ==========================================================================
#  test_block_make.py : make block leaves no results from a failed run
# ==========================================================================
import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RESULTS = ["6_final.odb", "6_final.gds", "6_final.v"]

# A stand-in for ORFS's flow folder: writes the results and a route report,
# then exits with the given status
FAKE_FLOW = """all:
\tmkdir -p $(WORK_HOME)/results/sky130hd/d3l_stage/base $(WORK_HOME)/reports/sky130hd/d3l_stage/base
\tmkdir -p $(WORK_HOME)/logs/sky130hd/d3l_stage/base
\tcd $(WORK_HOME)/results/sky130hd/d3l_stage/base && touch {results}
\tprintf '{report}' > $(WORK_HOME)/reports/sky130hd/d3l_stage/base/5_route_drc.rpt
\tprintf '{log}' > $(WORK_HOME)/logs/sky130hd/d3l_stage/base/5_2_route.log
\texit {status}
"""
CLEAN_LOG = "[INFO ANT-0002] Found 0 net violations.\\n[INFO ANT-0001] Found 0 pin violations.\\n"


def project(tmp_path, report, status, log=CLEAN_LOG):
    """The Makefile, block/ and the views it reads, with a fake flow beside them."""
    root = tmp_path / "root"
    root.mkdir()
    shutil.copy(os.path.join(ROOT, "Makefile"), root)
    for folder in ("block", "lef"):
        shutil.copytree(os.path.join(ROOT, folder), root / folder)
    (root / "lib").mkdir()
    shutil.copy(os.path.join(ROOT, "lib", "selda_d3l__tt_025C_1v80.lib"), root / "lib")
    (root / "build" / "block").mkdir(parents=True)
    (root / "build" / "views.stamp").touch()
    flow = tmp_path / "flow"
    flow.mkdir()
    (flow / "Makefile").write_text(FAKE_FLOW.format(results=" ".join(RESULTS), report=report, status=status, log=log))
    return root, flow


def block(root, flow):
    # -o keeps make from drawing the views, which the copy cannot
    return subprocess.run(["make", "-C", str(root), "-o", "build/views.stamp", f"FLOW_HOME={flow}",
                           "build/block/6_final.odb"], capture_output=True, text=True)


@pytest.mark.parametrize("report, status, log, said", [
    ("violation\\n", 0, CLEAN_LOG, "detailed routing left violations"),
    ("", 1, CLEAN_LOG, "Error 1"),
    ("", 0, CLEAN_LOG.replace("Found 0 net", "Found 2 net"), "antenna check found violations"),
    ("", 0, CLEAN_LOG.replace("Found 0 pin", "Found 1 pin"), "antenna check found violations"),
    ("", 0, "", "antenna check found violations or did not run"),
    # A clean log gets past the antenna step to the instance check, which an empty database fails
    ("", 0, CLEAN_LOG, "cannot be read"),
])
def test_failed_run_leaves_no_results(tmp_path, report, status, log, said):
    root, flow = project(tmp_path, report, status, log)
    # Results of an earlier run, which the failed one must not leave in place
    for name in RESULTS:
        earlier = root / "build" / "block" / name
        earlier.write_text("earlier run\n")
        os.utime(earlier, (0, 0))
    done = block(root, flow)
    assert done.returncode != 0
    assert said in done.stdout + done.stderr
    assert not any((root / "build" / "block" / name).exists() for name in RESULTS)


def test_no_flow_home_fails(tmp_path):
    root, _ = project(tmp_path, "", 0)
    done = subprocess.run(["make", "-C", str(root), "-o", "build/views.stamp", "FLOW_HOME=",
                           "build/block/6_final.odb"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "FLOW_HOME is not set" in done.stderr


def test_built_block_is_up_to_date():
    """A second make block does nothing; the block must have been built first."""
    if not os.path.exists(os.path.join(ROOT, "build", "block", "6_final.odb")):
        pytest.fail("no build/block/6_final.odb; run make block first")
    done = subprocess.run(["make", "-C", ROOT, "-q", "build/block/6_final.odb"], capture_output=True, text=True)
    assert done.returncode == 0, "make block would run ORFS again with nothing changed"
