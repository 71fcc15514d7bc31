from pathlib import Path

import pytest

from tia.flow import FlowError, parse_report

CASES = Path(__file__).parent / "cases"


def test_report_figures():
    figures = parse_report((CASES / "flow_report.log").read_text(), "ff_100C_1v95")
    assert figures["setup"] == pytest.approx(3.5321)
    assert figures["hold"] == pytest.approx(0.2068)
    assert figures["cells"] == 52
    assert figures["area"] == pytest.approx(665.6)
    assert figures["power"] == pytest.approx(3.950197060e-05)
    assert figures["leakage"] == pytest.approx(8.811989005e-07)


def test_missing_slack_fails():
    text = "\n".join(line for line in (CASES / "flow_report.log").read_text().splitlines()
                     if "worst slack min" not in line)
    with pytest.raises(FlowError, match="hold slack"):
        parse_report(text, "ff_100C_1v95")


def test_error_line_fails():
    text = (CASES / "flow_report.log").read_text() + "[ERROR STA-0562] unknown flag\n"
    with pytest.raises(FlowError, match="error"):
        parse_report(text, "ff_100C_1v95")
