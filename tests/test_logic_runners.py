"""Tests of the logic runners tb/logic_bench.sh and tb/logic_reset.sh: how they turn a run's
output into their figures, and that every run that can't give one fails. Stand-ins for iverilog
and vvp replay the logs in tests/cases/logic/, in a project tree of their own under tmp_path."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"

# the compiled file names the log to replay: FAKE_LOG_<name of the .vvp>
FAKE_IVERILOG = """#!/bin/bash
out=""
while (( $# )); do
  if [[ $1 == -o ]]; then out=$2; shift; fi
  shift
done
[[ -n $out ]] || exit 3
var=FAKE_LOG_$(basename "$out" .vvp)
echo "${!var:-}" > "$out"
exit "${FAKE_IVERILOG_RC:-0}"
"""

FAKE_VVP = """#!/bin/bash
for a in "$@"; do [[ $a == *.vvp ]] && f=$a; done
cat "$(cat "$f")" || exit 4
exit "${FAKE_VVP_RC:-0}"
"""

RTL = ["clock_gate.sv", "column_counter.sv", "conv_ctrl.sv", "column_logic.sv", "array_column.sv", "array_logic.sv"]
KIT = Path("sky130A/libs.ref/sky130_fd_sc_hd/verilog")
# the tools the runners call besides the simulator
TOOLS = ["bash", "cat", "dirname", "grep", "mkdir", "rm", "sed", "tail", "basename"]


@pytest.fixture
def project(tmp_path):
    """A project tree with the two runners, stand-in sources, netlists newer than them, a kit
    with its two cell-model files, and the stand-in simulator first on the PATH."""
    proj = tmp_path / "proj"
    (proj / "tb").mkdir(parents=True)
    for name in ("logic_bench.sh", "logic_reset.sh"):
        shutil.copy(ROOT / "tb" / name, proj / "tb" / name)
    (proj / "rtl").mkdir()
    (proj / "flow").mkdir()
    sources = [proj / "rtl" / n for n in RTL] + [proj / "flow" / "synth.ys", proj / "array_logic.mk"]
    for src in sources:
        src.write_text("// stand-in\n")
        os.utime(src, (1_000_000, 1_000_000))
    logic = proj / "build" / "logic"
    logic.mkdir(parents=True)
    (logic / "column_counter.syn.v").write_text(
        "/* stand-in */\nmodule column_counter(CLK, \\Q[0] );\nendmodule\n")
    (logic / "conv_ctrl.syn.v").write_text("module conv_ctrl(CLK);\nendmodule\n")
    (logic / "array_logic.syn.v").write_text(
        "/* stand-in */\nmodule array_logic(CLK, \\CMP[7] );\nendmodule\n")
    for net in logic.glob("*.syn.v"):
        os.utime(net, (2_000_000, 2_000_000))
    kit = tmp_path / "pdk" / KIT
    kit.mkdir(parents=True)
    (kit / "primitives.v").write_text("// stand-in\n")
    (kit / "sky130_fd_sc_hd.v").write_text("// stand-in\n")
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for name, text in (("iverilog", FAKE_IVERILOG), ("vvp", FAKE_VVP)):
        (bin_dir / name).write_text(text)
        (bin_dir / name).chmod(0o755)
    env = dict(os.environ, PATH=f"{bin_dir}:{os.environ['PATH']}",
               PDK_ROOT=str(tmp_path / "pdk"))
    env.pop("SIGNOFF_DIR", None)
    return proj, env


def run(project, script, logs, out="out", **extra):
    proj, env = project
    env = dict(env, **{f"FAKE_LOG_{k}": str(CASES / v) for k, v in logs.items()}, **extra)
    args = ["bash", str(proj / "tb" / script)] + ([str(proj / out)] if out else [])
    return subprocess.run(args, env=env, capture_output=True, text=True, check=False)


def last_line(result):
    return result.stdout.strip().splitlines()[-1]


# --- logic_bench.sh ------------------------------------------------------------------------------

def test_bench_clean_run_prints_its_figures(project):
    r = run(project, "logic_bench.sh", {"logic_bench": "bench_pass.log"})
    assert r.returncode == 0, r.stderr
    lines = r.stdout.strip().splitlines()
    assert lines[-2:] == ["checks = 5571", "failures = 0"]
    assert "$finish" not in r.stdout
    assert (project[0] / "out" / "logic_bench.log").is_file()


def test_bench_failed_checks_give_their_count(project):
    r = run(project, "logic_bench.sh", {"logic_bench": "bench_fail.log"})
    assert r.returncode == 0, r.stderr
    assert last_line(r) == "failures = 3"
    assert r.stdout.count("FAIL ") == 3


def test_bench_without_figure_fails(project):
    r = run(project, "logic_bench.sh", {"logic_bench": "bench_no_figure.log"})
    assert r.returncode != 0
    assert "failures = " not in r.stdout


@pytest.mark.parametrize("case", ["bench_garbled.log", "bench_two_figures.log",
                                  "bench_no_checks.log"])
def test_bench_garbled_or_doubled_figure_fails(project, case):
    r = run(project, "logic_bench.sh", {"logic_bench": case})
    assert r.returncode != 0
    assert "failures = " not in r.stdout


def test_bench_compile_failure_fails(project):
    r = run(project, "logic_bench.sh", {"logic_bench": "bench_pass.log"}, FAKE_IVERILOG_RC="1")
    assert r.returncode != 0
    assert "compile failed" in r.stderr


def test_bench_run_exiting_nonzero_fails_even_with_a_figure(project):
    r = run(project, "logic_bench.sh", {"logic_bench": "bench_pass.log"}, FAKE_VVP_RC="1")
    assert r.returncode != 0
    assert "failures = " not in r.stdout


def test_bench_missing_log_fails(project):
    r = run(project, "logic_bench.sh", {"logic_bench": "no_such.log"})
    assert r.returncode != 0


def test_bench_missing_simulator_fails(project, tmp_path):
    proj, env = project
    tools = tmp_path / "tools"
    tools.mkdir()
    for tool in TOOLS:
        (tools / tool).symlink_to(shutil.which(tool))
    r = subprocess.run(["bash", str(proj / "tb" / "logic_bench.sh"), str(proj / "out")],
                       env=dict(env, PATH=str(tools)), capture_output=True, text=True,
                       check=False)
    assert r.returncode != 0
    assert "failures = " not in r.stdout


def test_bench_needs_an_output_folder(project):
    r = run(project, "logic_bench.sh", {"logic_bench": "bench_pass.log"}, out=None)
    assert r.returncode != 0


def test_bench_takes_signoff_dir(project, tmp_path):
    r = run(project, "logic_bench.sh", {"logic_bench": "bench_pass.log"}, out=None,
            SIGNOFF_DIR=str(tmp_path / "sd"))
    assert r.returncode == 0, r.stderr
    assert last_line(r) == "failures = 0"
    assert (tmp_path / "sd" / "logic_bench.log").is_file()


# --- logic_reset.sh ------------------------------------------------------------------------------

def reset_logs(rtl, gates):
    return {"logic_reset_rtl": rtl, "logic_reset_gates": gates}


def test_reset_clean_runs(project):
    r = run(project, "logic_reset.sh", reset_logs("reset_clean.log", "reset_clean.log"))
    assert r.returncode == 0, r.stderr
    assert last_line(r) == "unknown_outputs = 0"
    renamed = (project[0] / "out" / "column_counter_syn.v").read_text()
    assert "module column_counter_syn(CLK" in renamed
    assert "module column_counter(" not in renamed


@pytest.mark.parametrize("rtl, gates, total", [("reset_one.log", "reset_two.log", 3),
                                               ("reset_two.log", "reset_one.log", 3),
                                               ("reset_clean.log", "reset_two.log", 2),
                                               ("reset_one.log", "reset_clean.log", 1)])
def test_reset_total_is_the_sum_of_both_runs(project, rtl, gates, total):
    r = run(project, "logic_reset.sh", reset_logs(rtl, gates))
    assert r.returncode == 0, r.stderr
    assert last_line(r) == f"unknown_outputs = {total}"
    assert r.stdout.count("unknown: ") == total


@pytest.mark.parametrize("bad", ["reset_no_count.log", "reset_miscount.log",
                                 "reset_garbled.log", "no_such.log"])
@pytest.mark.parametrize("which", ["rtl", "gates"])
def test_reset_bad_run_fails(project, bad, which):
    logs = reset_logs("reset_clean.log", "reset_clean.log")
    logs[f"logic_reset_{which}"] = bad
    r = run(project, "logic_reset.sh", logs)
    assert r.returncode != 0
    assert "unknown_outputs = " not in r.stdout


def test_reset_run_exiting_nonzero_fails(project):
    r = run(project, "logic_reset.sh", reset_logs("reset_clean.log", "reset_clean.log"),
            FAKE_VVP_RC="1")
    assert r.returncode != 0


def test_reset_compile_failure_fails(project):
    r = run(project, "logic_reset.sh", reset_logs("reset_clean.log", "reset_clean.log"),
            FAKE_IVERILOG_RC="1")
    assert r.returncode != 0
    assert "compile" in r.stderr


def test_reset_missing_netlist_fails(project):
    (project[0] / "build" / "logic" / "conv_ctrl.syn.v").unlink()
    r = run(project, "logic_reset.sh", reset_logs("reset_clean.log", "reset_clean.log"))
    assert r.returncode != 0
    assert "make synth" in r.stderr


def test_reset_stale_netlist_fails(project):
    os.utime(project[0] / "rtl" / "conv_ctrl.sv", (3_000_000, 3_000_000))
    r = run(project, "logic_reset.sh", reset_logs("reset_clean.log", "reset_clean.log"))
    assert r.returncode != 0
    assert "older than rtl/conv_ctrl.sv" in r.stderr


def test_reset_netlist_without_counter_module_fails(project):
    net = project[0] / "build" / "logic" / "column_counter.syn.v"
    net.write_text("module column_counter_x(CLK);\nendmodule\n")
    os.utime(net, (2_000_000, 2_000_000))
    r = run(project, "logic_reset.sh", reset_logs("reset_clean.log", "reset_clean.log"))
    assert r.returncode != 0
    assert "rename" in r.stderr


def test_reset_unknown_kit_fails(project, tmp_path):
    r = run(project, "logic_reset.sh", reset_logs("reset_clean.log", "reset_clean.log"),
            PDK_ROOT=str(tmp_path / "nokit"))
    assert r.returncode != 0
    assert "cell models" in r.stderr


def test_reset_missing_array_netlist_fails(project):
    (project[0] / "build" / "logic" / "array_logic.syn.v").unlink()
    r = run(project, "logic_reset.sh", reset_logs("reset_clean.log", "reset_clean.log"))
    assert r.returncode != 0 and "array_logic.syn.v missing" in r.stderr


def test_reset_array_netlist_of_other_width_fails(project):
    net = project[0] / "build" / "logic" / "array_logic.syn.v"
    net.write_text("module array_logic(CLK, \\CMP[7] , \\CMP[8] );\nendmodule\n")
    os.utime(net, (2_000_000, 2_000_000))
    r = run(project, "logic_reset.sh", reset_logs("reset_clean.log", "reset_clean.log"))
    assert r.returncode != 0 and "eight columns" in r.stderr
