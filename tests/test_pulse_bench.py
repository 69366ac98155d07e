import numpy as np
import pytest

from frotx import measure, pulse_bench

F0 = 3494.4e6
STEP = 2e-12
VDD = 1.8


def window_record(amplitude=0.2, step=0.3, start=2e-9, width=2e-9, stop=6e-9):
    """A tone inside [start, start + width] on top of the common-mode step that its edges make."""
    time = np.arange(0, stop, STEP)
    inside = (time >= start) & (time < start + width)
    tone = amplitude * np.sin(2 * np.pi * F0 * (time - start)) * inside
    edges = step * np.exp(-(time - start) / 80e-12) * (time >= start)
    edges -= step * np.exp(-(time - start - width) / 80e-12) * (time >= start + width)
    return time, tone + edges


def test_swing_leaves_out_the_edge_steps():
    time, value = window_record(amplitude=0.2, step=0.3)
    swing = pulse_bench.rf_swing(time, value, 2e-9, 4e-9, 1 / F0)
    assert swing == pytest.approx(0.4, abs=0.04)
    assert value.max() - value.min() > 0.55  # what a whole-record peak to peak would have said


def test_swing_scales_with_the_tone():
    time, small = window_record(amplitude=0.1, step=0.0)
    time, large = window_record(amplitude=0.2, step=0.0)
    ratio = pulse_bench.rf_swing(time, large, 2e-9, 4e-9, 1 / F0) / pulse_bench.rf_swing(time, small, 2e-9, 4e-9, 1 / F0)
    assert ratio == pytest.approx(2, rel=0.02)


def test_swing_refuses_a_window_shorter_than_two_periods():
    time, value = window_record()
    with pytest.raises(measure.MeasurementError):
        pulse_bench.rf_swing(time, value, 2e-9, 2.5e-9, 1 / F0)


def square(time, edges, start_high=False):
    level = np.full(time.shape, VDD if start_high else 0.0)
    for edge in edges:
        level = np.where(time >= edge, VDD - level, level)
    return level


def test_bpsk_change_inside_a_release_is_counted():
    time = np.arange(0, 20e-9, 5e-12)
    pc = square(time, [2e-9, 4.5e-9, 10e-9, 12.5e-9])
    assert pulse_bench.bpsk_changes_while_released(time, square(time, [7e-9]), pc, VDD / 2) == 0
    assert pulse_bench.bpsk_changes_while_released(time, square(time, [11e-9]), pc, VDD / 2) == 1
    assert pulse_bench.bpsk_changes_while_released(time, square(time, [3e-9, 11e-9]), pc, VDD / 2) == 2


def write(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows))


def test_read_takes_columns_by_name(tmp_path):
    path = tmp_path / "record.dat"
    write(path, ["time", "v(b)", "v(a)"], [[0, 1, 2], [1e-9, 3, 4]])
    wave = pulse_bench.read(path, ["v(a)", "v(b)"])
    assert list(wave["v(a)"]) == [2, 4] and list(wave["v(b)"]) == [1, 3]


@pytest.mark.parametrize("text", ["", "time v(a)\n0 1\n1e-9", "time v(a)\n0 nonsense\n1 2\n", "v(a) time\n0 1\n1 2\n"])
def test_read_refuses_a_garbled_record(tmp_path, text):
    path = tmp_path / "record.dat"
    path.write_text(text)
    with pytest.raises(measure.MeasurementError):
        pulse_bench.read(path, ["v(a)"])


def test_read_refuses_a_missing_record_or_column(tmp_path):
    with pytest.raises(measure.MeasurementError):
        pulse_bench.read(tmp_path / "absent.dat", ["v(a)"])
    path = tmp_path / "record.dat"
    write(path, ["time", "v(a)"], [[0, 1], [1e-9, 2]])
    with pytest.raises(measure.MeasurementError):
        pulse_bench.read(path, ["v(pad)"])


def eight_windows(widths, rest=1.7e-9, spacing=8.013e-9):
    time = np.arange(0, 8 * spacing + 4e-9, STEP)
    pad, enable, released = (np.zeros_like(time) for _ in range(3))
    for index, width in enumerate(widths):
        start = 2e-9 + index * spacing
        inside = (time >= start) & (time < start + width)
        sign = 1 if index < 4 else -1
        pad += sign * 0.3 * np.sin(2 * np.pi * F0 * (time - start)) * np.sin(np.pi * (time - start) / width) * inside
        enable += VDD * inside
        released += VDD * ((time >= start - 0.3e-9) & (time < start + width + 0.3e-9))
    bpsk = square(time, [2e-9 + 3 * spacing + 5.2e-9])
    return {"time": time, "v(pad)": pad, "v(xtx.pa_en)": enable, "v(xtx.pc)": released, "v(bpsk)": bpsk}


def test_figures_of_eight_shaped_windows():
    widths = [2.0e-9] * 7 + [2.03e-9]
    values, unrested = pulse_bench.figures(eight_windows(widths), VDD)
    assert not unrested
    assert values["window_max_ns"] == pytest.approx(2.03, abs=0.005)
    assert values["window_min_ns"] == pytest.approx(2.0, abs=0.005)
    assert values["window_ns"] == pytest.approx(2.03, abs=0.005)
    assert values["f_ghz"] == pytest.approx(3.494, abs=0.01)
    assert values["band_rej_db"] > 25
    assert values["bpsk_inside_windows"] == 0


def test_figures_need_eight_windows():
    wave = eight_windows([2e-9] * 8)
    wave["v(xtx.pa_en)"][wave["time"] > 30e-9] = 0
    with pytest.raises(measure.MeasurementError):
        pulse_bench.figures(wave, VDD)


def test_spans_open_ahead_of_pa_en_and_give_each_window_its_rest():
    wave = eight_windows([2e-9] * 8)
    spans = pulse_bench.spans(wave, VDD)
    assert len(spans) == 8
    for (start, end), (first, last) in spans:
        assert first == pytest.approx(start - pulse_bench.BEFORE)
        assert last == pytest.approx(end + pulse_bench.REST)


def test_spans_refuse_a_window_without_its_rest():
    wave = eight_windows([2e-9] * 8, spacing=4e-9)
    with pytest.raises(measure.MeasurementError):
        pulse_bench.spans(wave, VDD)


def with_step(wave, index, spacing=8.013e-9, step=0.1):
    """WAVE with the common-mode steps of an unbalanced pair added at the edges of window INDEX."""
    time = wave["time"]
    start, width = 2e-9 + index * spacing, 2e-9
    edges = step * np.exp(-(time - start) / 80e-12) * (time >= start)
    edges -= step * np.exp(-(time - start - width) / 80e-12) * (time >= start + width)
    wave["v(pad)"] = wave["v(pad)"] + edges
    return wave


@pytest.mark.parametrize("index", [0, 3])
def test_rejections_of_a_burst_find_its_unbalanced_window(index):
    wave = with_step(eight_windows([2e-9] * 4), index)
    found, mains, unrested = pulse_bench.rejections(wave, pulse_bench.spans(wave, VDD, 4))
    assert not unrested and len(found) == 4 and len(mains) == 4
    assert min(range(4), key=lambda position: found[position]) == index
    assert max(found) - min(found) > 6


def test_spans_need_the_burst_window_count():
    with pytest.raises(measure.MeasurementError):
        pulse_bench.spans(eight_windows([2e-9] * 3), VDD, 4)


def test_rejections_refuse_a_truncated_window():
    wave = eight_windows([2e-9] * 4)
    time = wave["time"]
    cut = (time > 2e-9 + 8.013e-9 + 2.2e-9) & (time < 2e-9 + 8.013e-9 + 4.5e-9)
    wave["v(pad)"][cut] = 0.3  # the second window's tail held away from rest
    found, _, unrested = pulse_bench.rejections(wave, pulse_bench.spans(wave, VDD, 4))
    assert found[1] is None and len(unrested) == 1
