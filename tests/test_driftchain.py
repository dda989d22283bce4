import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import driftchain, edges, startup
from measure.stimulus import HELD
from measure.yieldbench import BenchError

ROOT = Path(__file__).resolve().parents[1]
SUPPLY = 1.32
STEP = 5e-12
RAMP = 50e-12

GOOD = {"SIGNOFF_PART": "13.0", "SIGNOFF_SEARCHED": "cold", "SIGNOFF_AMPLITUDE_MV": "18.0"}


def test_settings_of_a_seeded_part():
    assert driftchain.settings(GOOD) == (13, "cold", "hot", pytest.approx(0.018))
    hot = GOOD | {"SIGNOFF_SEARCHED": "hot", "SIGNOFF_AMPLITUDE_MV": "21.5"}
    assert driftchain.settings(hot) == (13, "hot", "cold", pytest.approx(0.0215))


def test_settings_of_the_nominal_part():
    assert driftchain.settings(GOOD | {"SIGNOFF_PART": "nominal"})[0] is None


@pytest.mark.parametrize("name", list(GOOD))
def test_a_missing_setting_fails(name):
    with pytest.raises(BenchError, match=name.removeprefix("SIGNOFF_").lower()):
        driftchain.settings({key: value for key, value in GOOD.items() if key != name})
    with pytest.raises(BenchError, match="give"):
        driftchain.settings(GOOD | {name: " "})


@pytest.mark.parametrize("name, value", [
    ("SIGNOFF_PART", "13.5"), ("SIGNOFF_PART", "0"), ("SIGNOFF_PART", "-4"), ("SIGNOFF_PART", "thirteen"),
    ("SIGNOFF_SEARCHED", "warm"), ("SIGNOFF_SEARCHED", "Cold"),
    ("SIGNOFF_AMPLITUDE_MV", "0.018"), ("SIGNOFF_AMPLITUDE_MV", "nan"), ("SIGNOFF_AMPLITUDE_MV", "inf"),
    ("SIGNOFF_AMPLITUDE_MV", "18mV"), ("SIGNOFF_AMPLITUDE_MV", "1e4"),
])
def test_a_garbled_setting_fails(name, value):
    with pytest.raises(BenchError):
        driftchain.settings(GOOD | {name: value})


HEADER = """* tt amplitude_mv=18.0 part=13.0 searched=cold
.lib /kit/models/cornerMOSlv.lib mos_tt
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=1.2
.param vcc=2.7
.param amplitude_mv=18.0
.param part=13.0
.param searched=cold
"""


def test_header_loses_the_settings_only():
    text = driftchain.without_settings(HEADER)
    assert ".param searched" not in text and ".param part" not in text and ".param amplitude_mv" not in text
    assert ".param vcc=2.7\n" in text and ".temp 27\n" in text and text.startswith("* tt amplitude_mv=18.0")


def test_a_sampled_header_fails():
    with pytest.raises(BenchError, match="--samples"):
        driftchain.without_settings(HEADER.replace("mos_tt", "mos_tt_mismatch"))


def step(time, when, low, high):
    return low + (high - low) * np.clip((time - when) / RAMP + 0.5, 0, 1)


def edge_time(edge):
    return edge * HELD.period + HELD.burst


def held_run(code=9, flips=(), shift=0, zero=-2e-3, pin_code=None, pedestal_drop=None, edges_kept=None):
    """Waveforms of a held run: q takes each bit's decision 0.5 ns after its edge (plus shift edges), the
    bits at flips decided wrongly, and the preamp input at zero between bursts."""
    count = HELD.count + 1 if edges_kept is None else edges_kept
    time = np.arange(0, HELD.stop, STEP)
    wave = {}
    clock = np.zeros_like(time)
    for edge in range(count):
        clock += step(time, edge_time(edge), 0, SUPPLY) - step(time, edge_time(edge) + HELD.period / 2, 0, SUPPLY)
    wave["v(clk)"] = clock

    applied = code if pin_code is None else pin_code
    for index, name in enumerate(startup.TRIM):
        wave[name] = np.full_like(time, SUPPLY * ((code >> (3 - index)) & 1))
        wave[startup.CODE_PINS[index]] = np.full_like(time, SUPPLY * ((applied >> (3 - index)) & 1))
    wave["v(pedestal_logic)"] = np.full_like(time, SUPPLY)
    pedestal = np.full_like(time, SUPPLY)
    if pedestal_drop is not None:
        pedestal = np.where(time > pedestal_drop, 0.0, pedestal)
    wave["v(pedestal)"] = pedestal

    q = np.zeros_like(time)
    for edge in range(HELD.count + 1):
        source = edge - shift
        bit = HELD.bits[source] if 0 <= source < HELD.count else 0
        bit ^= edge in flips
        q = np.where(time >= edge_time(edge) + 0.5e-9, bit * SUPPLY, q)
    wave["v(q)"] = q
    wave["v(qb)"] = SUPPLY - q

    # a one reaches 30 mV at its edge; the first burst raises the level only from bit 17 on
    level = np.full_like(time, zero)
    for bit, value in enumerate(HELD.bits):
        if value:
            level += step(time, edge_time(bit) - 1e-9, 0, 30e-3) - step(time, edge_time(bit) + 1e-9, 0, 30e-3)
    wave["v(xdut.prep)"] = 0.3 + level / 2
    wave["v(xdut.pren)"] = 0.3 - level / 2
    return time, wave


def test_clean_held_run():
    figures = driftchain.judge(*held_run(), 9)
    assert (figures["quiet_errors"], figures["bit_errors"]) == (0, 0)
    assert figures["quiet_reads"] == 16
    assert figures["zero_mv"] == pytest.approx(-2.0, abs=1e-6)
    assert figures["decoded"][HELD.quiet:] == "1011001011100010"


def test_quiet_level_keeps_its_sign():
    assert driftchain.judge(*held_run(zero=3.5e-3), 9)["zero_mv"] == pytest.approx(3.5, abs=1e-6)


def test_lead_in_is_not_counted():
    assert driftchain.judge(*held_run(flips=(0,)), 9)["quiet_errors"] == 0


def test_quiet_one_and_level_errors_apart():
    figures = driftchain.judge(*held_run(flips=(1, 16)), 9)
    assert (figures["quiet_errors"], figures["bit_errors"]) == (2, 0)
    # bit 17 is a one and bit 18 a zero of the level pattern
    figures = driftchain.judge(*held_run(flips=(17, 18, 32)), 9)
    assert (figures["quiet_errors"], figures["bit_errors"]) == (0, 3)


def test_decisions_one_edge_late():
    # each read sees the bit before: ten changes in 0 + 1011001011100010
    figures = driftchain.judge(*held_run(shift=1), 9)
    assert (figures["quiet_errors"], figures["bit_errors"]) == (0, 10)


def test_q_and_qb_alike_is_an_error():
    time, wave = held_run()
    read = edge_time(HELD.quiet + 1)
    wave["v(qb)"] = np.where(np.abs(time - read) < 0.5e-9, SUPPLY, wave["v(qb)"])
    assert driftchain.judge(time, wave, 9)["bit_errors"] == 1


def test_wrong_code_or_pedestal_fails():
    with pytest.raises(edges.MeasureError, match="read 9 .* not 8"):
        driftchain.judge(*held_run(), 9 ^ 1)
    with pytest.raises(edges.MeasureError, match="differ"):
        driftchain.judge(*held_run(pin_code=8), 9)
    with pytest.raises(edges.MeasureError, match="pedestal"):
        driftchain.judge(*held_run(pedestal_drop=100e-9), 9)


def test_too_few_edges_fail():
    with pytest.raises(edges.MeasureError, match="rising clock edges"):
        driftchain.judge(*held_run(edges_kept=HELD.count), 9)


def test_the_bench_exits_nonzero_without_its_part():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_SEARCHED": "cold", "SIGNOFF_AMPLITUDE_MV": "18.0", "SIGNOFF_SEED": ""}
    done = subprocess.run([sys.executable, "-m", "measure.driftchain"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "--at part=" in done.stderr and " = " not in done.stdout
