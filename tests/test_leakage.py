import pytest

from frotx import leakage
from frotx.measure import MeasurementError

REPORT = """\
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           0.0000e+00 0.0000e+00 6.2025e-07 6.2025e-07  46.2%
Combinational        0.0000e+00 0.0000e+00 7.2121e-07 7.2121e-07  53.8%
Clock                0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00   0.0%
Macro                0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00   0.0%
Pad                  0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00   0.0%
----------------------------------------------------------------
Total                0.0000e+00 0.0000e+00 1.3415e-06 1.3415e-06 100.0%
                           0.0%       0.0%     100.0%
"""


def test_known_report_gives_its_leakage():
    assert leakage.parse(REPORT) == pytest.approx(1.3415e-6)
    assert leakage.parse(REPORT) / leakage.supply("sky130_fd_sc_hd__ff_100C_1v95.lib") * 1e6 == pytest.approx(0.68795, rel=1e-4)


@pytest.mark.parametrize("report", [
    "",
    REPORT.replace("Total ", "Totl "),
    REPORT.replace("1.3415e-06 1.3415e-06", "1.34l5e-06 1.3415e-06"),
    REPORT + REPORT,
])
def test_missing_or_garbled_report_fails(report):
    with pytest.raises(MeasurementError):
        leakage.parse(report)


def test_report_with_switching_fails():
    with pytest.raises(MeasurementError):
        leakage.parse(REPORT.replace("Total                0.0000e+00 0.0000e+00", "Total                1.0000e-06 2.0000e-07"))


def test_supply_from_view_name():
    assert leakage.supply("x/sky130_fd_sc_hd__ss_n40C_1v60.lib") == pytest.approx(1.60)
    with pytest.raises(MeasurementError):
        leakage.supply("nokit.lib")
