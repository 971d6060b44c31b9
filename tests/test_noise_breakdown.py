# ---------------------------------------------------------------------------
# test_noise_breakdown.py - held-output noise by device group
# ---------------------------------------------------------------------------
import math

import pytest

import noise_breakdown
from noise_estimate import NoiseError


def test_device_path_drops_kind_and_generator():
    assert noise_breakdown.device_path("n.xbuffer.xota.xin1.nsg13_hv_pmos_idid") == "xbuffer.xota.xin1"
    assert noise_breakdown.device_path("d.xswitch.xiso.xdpwdnw.dinner_id") == "xswitch.xiso.xdpwdnw"


@pytest.mark.parametrize("generator, group", [
    ("n.xbuffer.xota.xin2.nsg13_hv_pmos_idid", "pair"),
    ("n.xbuffer.xota.xsinka.nsg13_hv_nmos_idid", "sinks"),
    ("n.xbuffer.xota.xrefp_bot.nsg13_hv_pmos_idid", "mirrors"),
    ("n.xbuffer.xota.xoutn_tri.nsg13_hv_nmos_idid", "mirrors"),
    ("n.xbuffer.xota.xoutn_cas.nsg13_hv_nmos_idid", "output cascodes"),
    ("n.xbuffer.xupper.xin1.nsg13_hv_nmos_idid", "upper booster"),
    ("n.xbuffer.xlower.xin1.nsg13_hv_pmos_idid", "lower booster"),
    ("n.xbuffer.xtrim.xunit4.nsg13_hv_nmos_idid", "trim DAC and replica"),
    ("n.xbuffer.xbias.xrin1.nsg13_hv_pmos_idid", "trim DAC and replica"),
    ("r.xbuffer.xbias.xstep.rppd_body", "trim DAC and replica"),
    ("n.xbuffer.xbias.xppb.nsg13_hv_pmos_idid", "bias"),
    ("n.xbuffer.xvr.xfollow.nsg13_hv_nmos_idid", "VR"),
    ("n.xhold.xs2.nsg13_hv_nmos_ibd", "hold switches"),
    ("n.xswitch.xs1.nsg13_hv_nmos_idid", "input switch"),
    ("n.xclock.xinp.nsg13_hv_pmos_idid", "clock generator"),
    ("r.rbench.rnoise", noise_breakdown.OTHER),
])
def test_groups(generator, group):
    if group == noise_breakdown.OTHER:
        with pytest.raises(NoiseError):
            noise_breakdown.group_of(generator)
    else:
        assert noise_breakdown.group_of(generator) == group


def test_unknown_instance_is_other():
    assert noise_breakdown.group_of("n.xnew.xdevice.nsg13_hv_nmos_idid") == noise_breakdown.OTHER


def test_known_sum_and_hold_band():
    full = {"n.xbuffer.xota.xin1.g": 30e-6, "n.xbuffer.xota.xin2.g": 40e-6,
            "n.xhold.xs2.g": 500e-6, "n.xupper_extra.xa.g": 0.0}
    band = {"n.xbuffer.xota.xin1.g": 20e-6, "n.xbuffer.xota.xin2.g": 30e-6,
            "n.xhold.xs2.g": 12e-6}
    result = noise_breakdown.breakdown(full, band)
    # the loop from 1 Hz, the hold cell from 1 kHz only
    assert result["pair"] == pytest.approx(50.0)
    assert result["hold switches"] == pytest.approx(12.0)
    assert result["total"] == pytest.approx(math.hypot(50.0, 12.0))


def test_buffer_junction_counts_from_1khz():
    junction = "n.xbuffer.xvr.xsample.nsg13_hv_pmos_ibd"
    follower = "n.xbuffer.xvr.xfollow.nsg13_hv_nmos_idid"
    full = {junction: 200e-6, follower: 30e-6}
    band = {junction: 8e-6, follower: 20e-6}
    result = noise_breakdown.breakdown(full, band)
    assert result["VR"] == pytest.approx(math.hypot(30.0, 8.0))
    assert result["total"] == pytest.approx(math.hypot(30.0, 8.0))


def test_corner_fails_without_totals(tmp_path):
    with pytest.raises(NoiseError):
        noise_breakdown.corner_breakdown(tmp_path)


def test_negative_generator_fails(tmp_path):
    text = ("onoise_total = 1e-4\n"
            "onoise_total_n.xbuffer.xota.xin1.nsg13_hv_pmos_idid = -5e-5\n")
    for name in ("noise_totals.txt", "noise_totals_1khz.txt"):
        (tmp_path / name).write_text(text)
    with pytest.raises(NoiseError, match="negative"):
        noise_breakdown.corner_breakdown(tmp_path)


def test_main_fails_on_missing_corner(tmp_path, capsys):
    assert noise_breakdown.main([str(tmp_path), "--corners", "tt"]) == 1
