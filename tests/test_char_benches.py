# ----------------------------------------------------------------------------
# test_char_benches.py    waveform figures of the arc and leakage benches
# ----------------------------------------------------------------------------

import numpy
import pytest

from char import benches, library

CORNER = library.Corner("tt", "tt", 3.3, 25.0)
ARC = library.Arc("Y", "A", "negative_unate", ())


def inverter():
    return library.Cell("inv", "", ["Y", "A", "VDD", "VSS"],
                        {"Y": "output", "A": "input", "VDD": "inout", "VSS": "inout"},
                        {"Y": library.Function("!A")})


def edge_wave(input_edge, out_start, out_end, supply=0.0, input_current=0.0):
    """Linear input edge 0.1 to 0.6 ns and linear output edge between two times."""
    vdd = CORNER.vdd
    time = numpy.linspace(0, 10e-9, 10001)
    rising = numpy.clip((time - 0.1e-9) / 0.5e-9, 0, 1) * vdd
    vin = rising if input_edge == "rise" else vdd - rising
    share = numpy.clip((time - out_start) / (out_end - out_start), 0, 1) * vdd
    vout = vdd - share if input_edge == "rise" else share
    return {"time": time, "v(a)": vin, "v(y)": vout,
            "i(vdd)": numpy.full_like(time, -supply), "i(vin)": numpy.full_like(time, -input_current)}


# ------------------------------------------------------------- crossings ---

def test_crossing_interpolates():
    time = numpy.array([0.0, 1.0, 2.0])
    signal = numpy.array([0.0, 1.0, 2.0])
    assert benches.crossing(time, signal, 0.25, "rise") == pytest.approx(0.25)
    assert benches.crossing(time, signal, 0.25, "fall") is None


def test_crossing_takes_the_last_edge():
    time = numpy.arange(6.0)
    signal = numpy.array([0.0, 2.0, 0.0, 0.0, 2.0, 2.0])
    assert benches.crossing(time, signal, 1.0, "rise") == pytest.approx(3.5)
    assert benches.crossing(time, signal, 1.0, "fall") == pytest.approx(1.5)


def test_integral_is_trapezoidal():
    time = numpy.array([0.0, 1.0, 3.0])
    assert benches.integral(time, numpy.array([0.0, 2.0, 2.0])) == pytest.approx(5.0)


# ------------------------------------------------------------ arc figures ---

def test_falling_output_figures():
    point = benches.ArcPoint(0.3e-9, 10e-15, "rise", "fall")
    wave = edge_wave("rise", 1.0e-9, 2.0e-9)
    result = benches.arc_figures(wave, CORNER, ARC, point)
    assert result["delay"] == pytest.approx(1.5e-9 - 0.35e-9, rel=1e-4)
    assert result["transition"] == pytest.approx(0.6e-9, rel=1e-4)
    assert result["settle"] == pytest.approx(1.9e-9 - benches.EDGE_START, rel=1e-4)


def test_rising_output_figures():
    point = benches.ArcPoint(0.3e-9, 10e-15, "fall", "rise")
    wave = edge_wave("fall", 2.0e-9, 4.0e-9)
    result = benches.arc_figures(wave, CORNER, ARC, point)
    assert result["delay"] == pytest.approx(3.0e-9 - 0.35e-9, rel=1e-4)
    assert result["transition"] == pytest.approx(1.2e-9, rel=1e-4)


def test_load_energy_is_taken_off_a_rising_output_only():
    load = 10e-15
    supply = 1e-6                       # W, constant over 10 ns
    rise = benches.arc_figures(edge_wave("fall", 2e-9, 3e-9, supply / CORNER.vdd), CORNER,
                               ARC, benches.ArcPoint(0.3e-9, load, "fall", "rise"))
    fall = benches.arc_figures(edge_wave("rise", 2e-9, 3e-9, supply / CORNER.vdd), CORNER,
                               ARC, benches.ArcPoint(0.3e-9, load, "rise", "fall"))
    # A constant supply current is leakage, so only the load's CV2 remains.
    assert fall["energy"] == pytest.approx(0.0, abs=1e-25)
    assert rise["energy"] == pytest.approx(-load * CORNER.vdd ** 2)


def test_input_charge_sign_follows_the_edge():
    current = 1e-6
    rise = benches.arc_figures(edge_wave("rise", 2e-9, 3e-9, input_current=current), CORNER,
                               ARC, benches.ArcPoint(0.3e-9, 1e-15, "rise", "fall"))
    fall = benches.arc_figures(edge_wave("fall", 2e-9, 3e-9, input_current=-current), CORNER,
                               ARC, benches.ArcPoint(0.3e-9, 1e-15, "fall", "rise"))
    assert rise["capacitance"] == pytest.approx(current * 10e-9 / CORNER.vdd)
    assert fall["capacitance"] == pytest.approx(rise["capacitance"])


def test_unsettled_output_asks_for_a_longer_run():
    point = benches.ArcPoint(0.3e-9, 10e-15, "rise", "fall")
    wave = edge_wave("rise", 1.0e-9, 30.0e-9)
    assert benches.arc_figures(wave, CORNER, ARC, point) is None


# ------------------------------------------------------------- step rule ---

# An edge of 40 ps allows a step of 2 ps, and a 90 % point at 1 ns asks for a
# stop time of 3.1 ns.
EDGE = {"transition": 40e-12, "settle": 1e-9}
NEEDED = benches.EDGE_START + benches.STOP_SPAN * 1e-9


@pytest.mark.parametrize("step", [2e-12, 1.99e-12])
def test_step_within_the_edge_stands(step):
    assert benches.rerun(EDGE, NEEDED, step, float("inf")) is None


def test_step_just_past_the_edge_reruns_at_half_the_ceiling():
    stop, ceiling = benches.rerun(EDGE, NEEDED, 2.01e-12, float("inf"))
    assert stop == NEEDED
    assert ceiling == pytest.approx(1e-12)


def test_short_stop_reruns_longer_and_keeps_the_ceiling():
    stop, ceiling = benches.rerun(EDGE, NEEDED * 0.999, 1e-12, 1.5e-12)
    assert stop == pytest.approx(NEEDED * 1.1)
    assert ceiling == 1.5e-12


@pytest.mark.parametrize("earlier, later", [(0.5e-12, 1e-12), (1e-12, 0.5e-12)])
def test_ceiling_keeps_the_smaller_of_two(earlier, later):
    edge = {"transition": later * 2 * benches.STEPS_PER_EDGE, "settle": 1e-9}
    _, ceiling = benches.rerun(edge, NEEDED, 5e-12, earlier)
    assert ceiling == pytest.approx(min(earlier, later))


# ------------------------------------------------------------- waveforms ---

def test_wave_file_reads(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0 0\n 1e-9 1\n 2e-9 2\n")
    assert list(benches.read_wave(path, ["v(a)"])["v(a)"]) == [0, 1, 2]


@pytest.mark.parametrize("text", [
    "",
    " time v(y)\n 0 0\n 1e-9 1\n 2e-9 2\n",
    " time v(a)\n 0 0\n 1e-9 x\n 2e-9 2\n",
    " time v(a)\n 0 0\n 1e-9 1\n 1e-9 2\n",
    " time v(a)\n 0 0\n 1e-9\n 2e-9 2\n",
])
def test_garbled_wave_file_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(benches.BenchError):
        benches.read_wave(path, ["v(a)"])


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(benches.BenchError):
        benches.read_wave(tmp_path / "wave.txt", ["v(a)"])


# --------------------------------------------------------------- leakage ---

def test_leakage_power_counts_every_source():
    values = {"i_vdd": -2e-13, "i_a": -1e-14, "v_y": 0.0}
    power = benches.leakage_power(inverter(), CORNER, {"A": 1}, values)
    assert power == pytest.approx(3.3 * 2e-13 + 3.3 * 1e-14)


@pytest.mark.parametrize("state, level, fails", [
    (1, 0.09, False), (1, 0.11, True),          # Y low, just inside and past 10 %
    (0, 0.91, False), (0, 0.89, True),          # Y high
])
def test_output_off_its_rail_fails(state, level, fails):
    values = {"i_vdd": -2e-13, "i_a": 0.0, "v_y": level * CORNER.vdd}
    if fails:
        with pytest.raises(benches.BenchError):
            benches.leakage_power(inverter(), CORNER, {"A": state}, values)
    else:
        benches.leakage_power(inverter(), CORNER, {"A": state}, values)
