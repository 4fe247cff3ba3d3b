import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import chain_post  # noqa: E402
from model.spectrum import WaveformError  # noqa: E402


def test_mid_schedule_follows_the_clock_ratio():
    assert chain_post.mid_schedule({}) is chain_post.MID
    assert chain_post.MID.bins_per_lo == 352
    assert chain_post.mid_schedule({"SIGNOFF_CLOCK_RATIO": "640.0"}).bins_per_lo == 320
    assert chain_post.mid_schedule({"SIGNOFF_CLOCK_RATIO": "724"}).f_lo == pytest.approx(1.9797e9, rel=1e-4)
    for text in ("703", "704.5", "256", "fast"):
        with pytest.raises(WaveformError):
            chain_post.mid_schedule({"SIGNOFF_CLOCK_RATIO": text})
