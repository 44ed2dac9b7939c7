import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "measure"))
from logic_bench import BenchError, main, read_counts  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

CLOSING = "check start_pass 2\nfailures 7\nunknown_outputs 3\nbench done\n"


def test_counts():
    assert read_counts(CLOSING, "rtl") == {"failures": 7, "unknown_outputs": 3}


@pytest.mark.parametrize("log", [
    "failures 7\nunknown_outputs 3\n",
    "failures 7\nbench done\n",
    "unknown_outputs 3\nbench done\n",
    "failures seven\nunknown_outputs 3\nbench done\n",
    "failures -1\nunknown_outputs 3\nbench done\n",
    "failures 7 8\nunknown_outputs 3\nbench done\n",
    "failures 7\nfailures 0\nunknown_outputs 3\nbench done\n",
    "",
])
def test_garbled_counts_fail(log):
    with pytest.raises(BenchError):
        read_counts(log, "rtl")


def fake_tools(tmp_path, rtl_log, netlist_log, status=0):
    # iverilog writes an image named after the view, and vvp prints that view's log
    iverilog = tmp_path / "iverilog"
    iverilog.write_text("#!/bin/sh\nwhile [ \"$1\" != -o ]; do shift; done\ntouch \"$2\"\n")
    logs = tmp_path / "logs"
    logs.mkdir()
    (logs / "rtl.vvp").write_text(rtl_log)
    (logs / "netlist.vvp").write_text(netlist_log)
    vvp = tmp_path / "vvp"
    vvp.write_text(f"#!/bin/sh\ncat {logs}/$(basename \"$2\")\nexit {status}\n")
    for tool in (iverilog, vvp):
        tool.chmod(0o755)
    netlist = tmp_path / "pump_ctrl.v"
    netlist.write_text("module pump_ctrl; endmodule\n")
    return ["--iverilog", str(iverilog), "--vvp", str(vvp), "--netlist", str(netlist),
            "--out", str(tmp_path / "out")]


def figures(text):
    return {line.split(" = ")[0]: int(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


@pytest.mark.parametrize("rtl, netlist", [((2, 0), (5, 1)), ((5, 1), (2, 0))])
def test_views_add_up(tmp_path, capsys, monkeypatch, rtl, netlist):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    cells = tmp_path / "pdk" / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    cells.mkdir(parents=True)
    for name in ("primitives.v", "sky130_fd_sc_hd.v"):
        (cells / name).write_text("")
    logs = [f"failures {count}\nunknown_outputs {unknown}\nbench done\n" for count, unknown in (rtl, netlist)]
    assert main(fake_tools(tmp_path, *logs)) == 0
    assert figures(capsys.readouterr().out) == {"failures": 7, "unknown_outputs": 1}


def test_missing_line_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    args = fake_tools(tmp_path, "failures 0\nbench done\n", CLOSING)
    assert main(args + ["--views", "rtl"]) == 1
    assert figures(capsys.readouterr().out) == {}


def test_simulator_error_fails(tmp_path, capsys):
    args = fake_tools(tmp_path, CLOSING, CLOSING, status=3)
    assert main(args + ["--views", "rtl"]) == 1
    assert figures(capsys.readouterr().out) == {}


def test_missing_cell_models_fail(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    assert main(fake_tools(tmp_path, CLOSING, CLOSING)) == 1
    assert figures(capsys.readouterr().out) == {}


def test_rtl_counts_add_up(tmp_path, capsys):
    assert main(["--views", "rtl", "--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    checks = 0
    for line in out.splitlines():
        if line.startswith("rtl: check "):
            checks += sum(int(word) for word in line.split("(")[0].split()[3:])
    assert figures(out) == {"failures": checks, "unknown_outputs": 0}
