"""The noise bench's post step on ngspice listings with known answers."""

import pytest

from enna import noise_report

LISTING = """inoise_total = 3.0e-03
onoise_total = 2.0e-04
onoise_total.m.xcol.xload.xmsink.msky130_fd_pr__nfet_01v8 = 6.0e-05
onoise_total.m.xcol.xload.xmsink.msky130_fd_pr__nfet_01v8.id = 5.9e-05
onoise_total.m.xcol.xload.xmsink.msky130_fd_pr__nfet_01v8.1overf = 1.0e-05
onoise_total_r.xcol.xamp.x51.x0.rbody = 3.0e-05
onoise_total_r.xcol.xamp.x51.x0.rbody_thermal = 3.0e-05
onoise_total.m.xmpix_sf.msky130_fd_pr__nfet_03v3_nvt = 4.5e-05
onoise_total.m.xcol.xamp.x9.msky130_fd_pr__nfet_01v8 = 1.0e-06
onoise_total.m.xcol.xamp.x10.msky130_fd_pr__nfet_01v8 = 2.0e-06
onoise_total.m.xcol.xamp.x11.msky130_fd_pr__nfet_01v8 = 3.0e-06
"""


def test_device_totals_without_generators():
    terms = noise_report.device_terms(LISTING)
    assert terms["m.xcol.xload.xmsink.msky130_fd_pr__nfet_01v8"] == pytest.approx(6.0e-05)
    assert terms["r.xcol.xamp.x51.x0.rbody"] == pytest.approx(3.0e-05)
    assert not any(name.endswith((".id", ".1overf", "_thermal")) for name in terms)
    assert len(terms) == 6


def test_largest_in_order_whatever_the_listing_order():
    forward = noise_report.largest(noise_report.device_terms(LISTING), 3)
    reversed_listing = "\n".join(reversed(LISTING.splitlines()))
    backward = noise_report.largest(noise_report.device_terms(reversed_listing), 3)
    assert [name for name, _ in forward] == [
        "m.xcol.xload.xmsink.msky130_fd_pr__nfet_01v8",
        "m.xmpix_sf.msky130_fd_pr__nfet_03v3_nvt",
        "r.xcol.xamp.x51.x0.rbody",
    ]
    assert forward == backward


def test_fallbacks_counted():
    log = "Note: Transient op started\nok\nNote: Transient op started\n"
    assert noise_report.fallbacks(log) == 2
    assert noise_report.fallbacks("Note: Dynamic gmin stepping completed\n") == 0


def write_run(folder, log, states=noise_report.STATES):
    (folder / "run.log").write_text(log)
    for state in states:
        (folder / f"noise_{state}.txt").write_text(LISTING)


def test_report_of_a_clean_run(tmp_path):
    write_run(tmp_path, "Note: Dynamic gmin stepping completed\n")
    lines, count = noise_report.report(tmp_path)
    assert count == 0
    assert lines[-1] == "op_fallbacks = 0"
    assert sum(line.startswith("contributor hold") for line in lines) == noise_report.TOP
    assert "60.00 uV" in lines[0]


def test_fallback_fails_the_run(tmp_path, monkeypatch):
    write_run(tmp_path, "Note: Transient op started\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_report.main() == 1


def test_missing_state_fails(tmp_path, monkeypatch):
    write_run(tmp_path, "ok\n", states=("reset", "amplify"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_report.main() == 2


def test_missing_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_report.main() == 2


def test_garbled_terms_fail():
    with pytest.raises(noise_report.ReportError):
        noise_report.device_terms("onoise_total.m.x1.mdev = 1.0e-0x5\n")
    with pytest.raises(noise_report.ReportError):
        noise_report.device_terms("onoise_total = 2.0e-04\n")
