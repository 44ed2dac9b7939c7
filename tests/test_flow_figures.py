import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "measure"))
from flow_figures import FlowError, antennas, electrical, main, route_drc, worst_slacks  # noqa: E402

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 13.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 5 pin violations.
[INFO DRT-0199]   Number of violations = 1.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""

DRC_REPORT = """violation type: Short
    srcs: net5 net7
    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1
"""

FINISH = """max slew violation count 2

max fanout violation count 1

max cap violation count 4
"""


def test_route_drc_takes_the_last_count():
    assert route_drc(ROUTE_LOG, DRC_REPORT) == 1


@pytest.mark.parametrize("log, report", [
    (ROUTE_LOG, ""),
    (ROUTE_LOG, DRC_REPORT * 2),
    ("[INFO DRT-0194] Start detail routing.\n", ""),
])
def test_route_drc_must_agree_and_exist(log, report):
    with pytest.raises(FlowError):
        route_drc(log, report)


def test_antennas_after_the_last_repair():
    assert antennas(ROUTE_LOG) == (0, 0)
    assert antennas(ROUTE_LOG.rsplit("[INFO ANT-0002]", 1)[0]) == (2, 5)


def test_antennas_missing():
    with pytest.raises(FlowError):
        antennas("[INFO DRT-0199]   Number of violations = 0.\n")


def test_electrical():
    assert electrical(FINISH) == {"slew": 2, "cap": 4, "fanout": 1}


def test_electrical_missing_count():
    with pytest.raises(FlowError):
        electrical(FINISH.replace("max cap violation count 4", "max cap violation count"))


def test_slacks():
    assert worst_slacks("worst slack max 494.45\nworst slack min -0.021\n", "slow") == (494.45, -0.021)


@pytest.mark.parametrize("log", [
    "worst slack max 494.45\n",
    "worst slack max 494.45\nworst slack min nan\n",
    "worst slack max 494.45\nworst slack min 0.2\nworst slack min 0.1\n",
    "",
])
def test_slacks_garbled(log):
    with pytest.raises(FlowError):
        worst_slacks(log, "fast")


def fake_run(tmp_path, slacks, finish=FINISH):
    pdk = tmp_path / "pdk"
    libs = pdk / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    libs.mkdir(parents=True)
    for name in ("sky130_fd_sc_hd__ss_n40C_1v60.lib", "sky130_fd_sc_hd__ff_100C_1v95.lib"):
        (libs / name).write_text("")
    work = tmp_path / "work"
    parts = {part: work / part / "sky130hd" / "pump_ctrl" / "base" for part in ("reports", "logs", "results")}
    for folder in parts.values():
        folder.mkdir(parents=True)
    (parts["logs"] / "5_2_route.log").write_text(ROUTE_LOG)
    (parts["reports"] / "5_route_drc.rpt").write_text(DRC_REPORT)
    (parts["reports"] / "6_finish.rpt").write_text(finish)
    for name in ("6_final.odb", "6_final.spef"):
        (parts["results"] / name).write_text("")
    constraints = tmp_path / "pump_ctrl.sdc"
    constraints.write_text("")

    # the fake openroad answers by the corner's Liberty
    openroad = tmp_path / "openroad"
    (slow_setup, slow_hold), (fast_setup, fast_hold) = slacks
    openroad.write_text(f"""#!/bin/sh
case "$CORNER_LIB" in
  *ss_n40C*) printf 'worst slack max {slow_setup}\\nworst slack min {slow_hold}\\n' ;;
  *) printf 'worst slack max {fast_setup}\\nworst slack min {fast_hold}\\n' ;;
esac
""")
    openroad.chmod(0o755)
    return str(pdk), [str(work), "--constraints", str(constraints), "--openroad", str(openroad)]


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


@pytest.mark.parametrize("slacks, slow, fast", [
    (((494.0, 0.5), (-3.0, 0.2)), 0.5, -3.0),
    (((-3.0, 0.2), (494.0, 0.5)), -3.0, 0.5),
])
def test_figures(tmp_path, capsys, monkeypatch, slacks, slow, fast):
    pdk, args = fake_run(tmp_path, slacks)
    monkeypatch.setenv("PDK_ROOT", pdk)
    assert main(args) == 0
    assert figures(capsys.readouterr().out) == {"violations": 8, "slack_slow_ns": slow, "slack_fast_ns": fast}


def test_unread_report_fails(tmp_path, capsys, monkeypatch):
    pdk, args = fake_run(tmp_path, ((1.0, 1.0), (1.0, 1.0)), finish="max slew violation count 0\n")
    monkeypatch.setenv("PDK_ROOT", pdk)
    assert main(args) == 1
    assert figures(capsys.readouterr().out) == {}


def test_failed_timing_run_fails(tmp_path, capsys, monkeypatch):
    pdk, args = fake_run(tmp_path, ((1.0, 1.0), (1.0, 1.0)))
    monkeypatch.setenv("PDK_ROOT", pdk)
    Path(args[-1]).write_text("#!/bin/sh\necho '[ERROR STA-0001] no such file'\nexit 1\n")
    assert main(args) == 1
    assert figures(capsys.readouterr().out) == {}
