import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import pnr_figures as pf  # noqa: E402


def path(group, kind, slack, check=None):
    verdict = "MET" if slack >= 0 else "VIOLATED"
    endpoint = "Endpoint: u_fbdom.word[24]$_DFF_PN0_\n"
    if check:
        endpoint += f"          ({check} check against rising-edge clock fb)\n"
    else:
        endpoint += "          (rising edge-triggered flip-flop clocked by fb)\n"
    return (f"Startpoint: u_fbdom.u_tri.offset[3]$_DFFE_PN0P_\n"
            f"            (rising edge-triggered flip-flop clocked by fb)\n"
            f"{endpoint}Path Group: {group}\nPath Type: {kind}\n\n"
            f"   Delay     Time   Description\n"
            f"-----------------------------------------------------------\n"
            f"   0.000    0.000   clock fb (rise edge)\n"
            f"            9.496   data arrival time\n"
            f"-----------------------------------------------------------\n"
            f"  {slack:9.3f}   slack ({verdict})\n\n\n")


def report(corner, setup=1.5, recovery=5.3, delay=2.8, hold=0.6, removal=0.3,
           drc=0, unrouted=0, antenna=0, end=True):
    text = (f"drc_markers: {drc}\nunrouted_nets: {unrouted}\n"
            f"[INFO ANT-0002] Found {antenna} net violations.\nantenna_nets: {antenna}\n"
            f"corner: {corner}\nliberty: sky130_fd_sc_hd__x.lib\n")
    text += path("asynchronous", "max", recovery, "recovery")
    text += path("path delay", "max", delay)
    text += path("clk_ref", "max", 5.2)
    text += path("fb", "max", setup)
    text += path("asynchronous", "min", removal, "removal")
    text += path("clk_ref", "min", 0.62)
    text += path("fb", "min", hold)
    text += "Design area 86599 um^2 46% utilization.\nlogic_cells: 8055\n"
    return text + ("end of report\n" if end else "")


def run(tmp_path, capsys, *texts):
    files = []
    for i, text in enumerate(texts):
        file = tmp_path / f"sta_{i}.log"
        file.write_text(text)
        files.append(str(file))
    rc = pf.main(files)
    return rc, capsys.readouterr().out


def values(out):
    return dict(line.split(" = ") for line in out.splitlines())


def test_known_answer(tmp_path, capsys):
    rc, out = run(tmp_path, capsys, report("slow", setup=1.436, hold=0.645, removal=0.321),
                  report("fast", setup=7.024, hold=0.195, removal=0.150))
    assert rc == 0
    assert values(out) == {"route_violations": "0", "setup_slack_ns": "1.436",
                           "hold_slack_ns": "0.150"}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_both_corners_in_either_order(tmp_path, capsys, order):
    texts = {"slow": report("slow", setup=0.8, hold=0.9, removal=0.95),
             "fast": report("fast", setup=3.0, hold=0.12, removal=0.4)}
    rc, out = run(tmp_path, capsys, *(texts[c] for c in order))
    assert rc == 0
    assert values(out)["setup_slack_ns"] == "0.800"
    assert values(out)["hold_slack_ns"] == "0.120"

    texts = {"slow": report("slow", setup=3.0, hold=0.12, removal=0.4),
             "fast": report("fast", setup=0.8, hold=0.9, removal=0.95)}
    rc, out = run(tmp_path, capsys, *(texts[c] for c in order))
    assert values(out)["setup_slack_ns"] == "0.800"
    assert values(out)["hold_slack_ns"] == "0.120"


def test_recovery_removal_and_bounded_crossing_counted(tmp_path, capsys):
    rc, out = run(tmp_path, capsys, report("slow", setup=2.0, recovery=-0.7),
                  report("fast", hold=0.5, removal=-0.05))
    assert rc == 0
    assert values(out)["setup_slack_ns"] == "-0.700"
    assert values(out)["hold_slack_ns"] == "-0.050"

    rc, out = run(tmp_path, capsys, report("slow", setup=2.0, delay=0.25), report("fast"))
    assert values(out)["setup_slack_ns"] == "0.250"


def test_route_violations_add_up(tmp_path, capsys):
    rc, out = run(tmp_path, capsys, report("slow", drc=3, unrouted=1, antenna=2),
                  report("fast", drc=3, unrouted=1, antenna=2))
    assert rc == 0
    assert values(out)["route_violations"] == "6"


@pytest.mark.parametrize("texts", [
    [report("slow")],                                             # a corner missing
    [report("slow"), report("slow")],                             # one corner twice
    [report("slow"), report("fast", end=False)],                  # cut short
    [report("slow"), report("fast").replace("drc_markers: 0\n", "")],
    [report("slow"), report("fast").replace("corner: fast", "corner: tt")],
    [report("slow"), report("fast").replace("    1.500   slack (MET)", "    1.5o0   slack (MET)")],
    [report("slow"), report("fast").replace("    1.500   slack (MET)", "   -1.500   slack (MET)")],
    [report("slow"), report("fast").replace("Path Type: min\n", "", 1)],
    # recovery and removal checks left off
    [report("slow"), report("fast").replace("(recovery check", "(rising edge-triggered")
     .replace("(removal check", "(rising edge-triggered")],
    [report("slow"), ""],
    # an SDC pin pattern that matched nothing
    ["Warning 363: urbel_ctrl.sdc line 42, pin 'u_fbdom.carrier*/D' not found.\n" + report("slow"),
     report("fast")],
])
def test_missing_or_garbled_fails(tmp_path, capsys, texts):
    rc, out = run(tmp_path, capsys, *texts)
    assert rc == 1
    assert out == ""


def test_missing_file_fails(tmp_path, capsys):
    file = tmp_path / "sta_slow.log"
    file.write_text(report("slow"))
    assert pf.main([str(file), str(tmp_path / "sta_fast.log")]) == 1
    assert capsys.readouterr().out == ""
