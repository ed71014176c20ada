import math

import pytest

from furtapstim.noisesum import NoiseReportError, read_totals, share

REPORT = """
inoise_total = 3.312551e-06
onoise_total = 5.0e-06
onoise_total.m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8 = 3.0e-06
onoise_total.m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8.id = 2.9e-06
onoise_total.m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8.1overf = 0.7e-06
inoise_total.m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8 = 9.0e+03
onoise_total_r.xdut.xbias.xr2.rbody = 4.0e-06
onoise_total_r.xdut.xbias.xr2.rbody_thermal = 4.0e-06
onoise_total_r.xdut.xtia.xr1 = 1.0e-06
onoise_total_r.xdut.xbiasx.xr3 = 9.0e-06
"""


def test_share_adds_whole_devices_in_power():
    totals = read_totals(REPORT)
    assert share(totals, "xdut.xbias") == pytest.approx(5.0e-6, rel=1e-9)
    assert share(totals, "xdut.xtia") == pytest.approx(1.0e-6, rel=1e-9)
    assert share(totals, "xdut.xarray") == 0


def test_report_without_total_fails():
    with pytest.raises(NoiseReportError, match="onoise_total"):
        read_totals("inoise_total = 1e-6\n")


def test_garbled_report_fails():
    with pytest.raises(NoiseReportError, match="line 2"):
        read_totals("onoise_total = 1e-6\nonoise_total_r1 1e-6\n")
    with pytest.raises(NoiseReportError, match="not a number"):
        read_totals("onoise_total = abc\n")
    with pytest.raises(NoiseReportError, match="negative"):
        read_totals("onoise_total = 1e-6\nonoise_total_r1 = -1e-6\n")
    assert math.isfinite(share(read_totals("onoise_total = 1e-6\n"), "xdut.xbias"))
