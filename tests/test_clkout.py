# ----------------------------------------------------------------------------
# test_clkout.py   band search of the output-clock bench
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from txpll.benches import clkout, nearest_band


def curve(lowest, step):
    """Frequency of each band, rising by a fixed ratio a band."""
    return {band: lowest * step ** band for band in range(clkout.BANDS)}


@pytest.fixture
def sessions(monkeypatch):
    """Band lists that the search asked of the simulator."""
    asked = []

    def install(frequencies, corner="tt"):
        monkeypatch.setenv("SIGNOFF_CORNER", corner)

        def search(bands):
            asked.append(list(bands))
            return {band: frequencies[band] for band in bands}

        monkeypatch.setattr(clkout, "search", search)
        return asked

    return install


@pytest.mark.parametrize("lowest", np.geomspace(0.3e9, 1.2e9, 23))
@pytest.mark.parametrize("corner", ["tt", "ss", "ff", "xx"])
def test_same_band_as_the_binary_search(sessions, lowest, corner):
    frequencies = curve(lowest, 1.07)
    sessions(frequencies, corner)
    expected = nearest_band(lambda band: frequencies[band], clkout.TARGET)
    assert clkout.find_band() == expected


def test_guess_right_takes_one_session(sessions):
    frequencies = curve(1.012e9 / 1.07 ** 12, 1.07)
    asked = sessions(frequencies, "tt")
    assert clkout.find_band() == 12
    assert asked == [[11, 12, 13]]


def test_guess_far_off_steps_outward(sessions):
    frequencies = curve(1.05e9, 1.07)
    asked = sessions(frequencies, "ss")
    assert clkout.find_band() == 0
    assert [band for bands in asked for band in bands][-1] == 0
