import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import plots  # noqa: E402


def band_log(edges):
    return "\n".join(f"band {band:2d}: {low:7.1f} to {high:7.1f} MHz"
                     for band, (low, high) in enumerate(edges))


def test_band_edges_read_in_order():
    edges = [(250 + 60 * k, 340 + 60 * k) for k in range(16)]
    rows = plots.band_edges("noise\n" + band_log(edges) + "\ncover_low_mhz = 250\n")
    assert rows[0] == (0, 250.0, 340.0)
    assert rows[15] == (15, 1150.0, 1240.0)


def test_band_edges_missing_band_fails():
    edges = [(250 + 60 * k, 340 + 60 * k) for k in range(15)]
    with pytest.raises(plots.PlotError):
        plots.band_edges(band_log(edges))


def test_band_edges_swapped_edges_fail():
    edges = [(250 + 60 * k, 340 + 60 * k) for k in range(16)]
    edges[3] = (edges[3][1], edges[3][0])
    with pytest.raises(plots.PlotError):
        plots.band_edges(band_log(edges))


def test_cycle_lists_keep_runs_apart():
    prefix = plots.TRANSISTOR_PREFIX
    text = ("phase error per cycle [12.0, 9.5, -1.25] steps\n"
            f"{prefix} phase error per cycle [3.0, 2.0] steps\n"
            f"{prefix} fine codes [137, 139]\n")
    settling = plots.cycle_lists(text, "")
    assert settling["phase error per cycle"] == [12.0, 9.5, -1.25]
    assert "fine codes" not in settling
    transistor = plots.cycle_lists(text, prefix)
    assert transistor["phase error per cycle"] == [3.0, 2.0]
    assert transistor["fine codes"] == [137.0, 139.0]


def test_cycle_lists_reject_garbled_number():
    with pytest.raises(ValueError):
        plots.cycle_lists("fine codes [137, x]\n", "")
