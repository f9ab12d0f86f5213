"""Second simulation of the solver: its predicted trips of taps 1, 8 and 15 of torsiz flash's q4 against the DC
trip of the rendered slice in ngspice (Q crosses VIN), within 0.25 LSB at the 9 (VDD, T) points of tt."""

import concurrent.futures
import itertools

import pytest

from torsiz import char, flash, jobs, kit as kits, measure, ngspice, render, sizes as sz
from conftest import ROOT

TABLES = ROOT / "build" / "tables"
LSB = 0.0625
TAPS = (1, 8, 15)
POINTS = list(itertools.product((3.0, 3.3, 3.6), (-40, 27, 85)))
CASES = [(f"slice{tap:02d}", vdd, temp) for tap in TAPS for vdd, temp in POINTS]


def dc_trip(folder, deck, vdd, temp):
    kit = kits.load("ihp-sg13g2")
    ngspice.run(deck.replace(".param vdd=3.3", f".param vdd={vdd:g}\n.temp {temp:g}"), folder, kit)
    return folder / "trip.dat"


@pytest.fixture(scope="module")
def trips(tmp_path_factory):
    """(sizes file, {(cell, vdd, temp): trip.dat}) of three slices of torsiz flash's q4, swept in ngspice two
    runs at a time."""
    _, misses = char.characterise("ihp-sg13g2", ["tt"], [-40, 27, 85], [1.0], TABLES)
    assert not misses

    # Write and render the whole design, because sizes refuse a flash block that lacks a tap.
    data = flash.run("ihp-sg13g2", TABLES, 4, 1.1, 2.1, 2e-6, 1.0)
    folder = tmp_path_factory.mktemp("second_sim")
    path = folder / "sizes.yaml"
    flash.write(path, data, "tests/test_second_sim.py")
    texts = render.files(sz.load(path), path)
    for rel, text in texts.items():
        sz.write_atomic(folder / rel, text)

    runs = [(folder / f"{cell}_{vdd:g}V_{temp:g}C", texts[f"benches/{cell}_trip.sp"], vdd, temp) for cell, vdd, temp in CASES]
    labels = [f"{cell} {vdd:g} V {temp:g} C" for cell, vdd, temp in CASES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        files = jobs.run_all(dc_trip, runs, labels, executor=pool, tag="second sim")
    return path, dict(zip(CASES, files))


@pytest.mark.parametrize("cell, vdd, temp", CASES)
def test_predicted_trip_within_a_quarter_lsb(trips, cell, vdd, temp):
    path, files = trips
    figures = measure.predicted(files[cell, vdd, temp], path, cell, "tt", vdd, temp)
    assert figures["trip_error_lsb"] <= 0.25, figures
