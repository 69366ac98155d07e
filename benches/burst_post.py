import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from frotx import leakage, measure, prbs, psd, pulse_bench, pulses  # noqa: E402

N_PULSES = 4
IDLE = 20e-9           # the idle current's span, at the record's end
folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
half = vdd / 2

try:
    wave = pulse_bench.read(folder / "burst.dat", ["v(pad)", "i(vsup)", "v(bpsk)", "v(pulse_tgl)", "v(seq_pulse_tgl)",
                                                   "v(seq_busy)", "v(seq_start)", "v(xtx.pa_en)", "v(xtx.pc)"])
    # The trim searches run ahead of start_tx in the same transient: judge only what follows it.
    starts = measure.crossings(wave["time"], wave["v(seq_start)"], half, "rise")
    if starts.size != 1:
        raise measure.MeasurementError(f"start_tx rose {starts.size} times, once expected")
    after = wave["time"] >= starts[0] - 1e-9
    wave = {name: value[after] for name, value in wave.items()}
    time = wave["time"]

    # PULSES AT THE ANTENNA, compared from the sequencer's own toggle edges
    # The DCO runs free, so a pulse's RF phase is told against the sequencer's clock. The kit gate
    # ahead of pulse_tgl rises and falls about 120 ps apart, which alone would turn every other window.
    bits = prbs.bits(N_PULSES)
    triggers = measure.crossings(time, wave["v(pulse_tgl)"], half)
    toggles = measure.crossings(time, wave["v(seq_pulse_tgl)"], half)
    found, windows = pulses.count(time, wave["v(pad)"], bits, anchors=toggles)
    for index, window in enumerate(windows):
        print(f"window{index}: start {window['start'] * 1e9:.3f} ns, {window['crossings']} crossings, "
              f"{window['vpp'] * 1e3:.0f} mVpp, {window['frequency'] / 1e6:.0f} MHz, "
              f"{'pulse' if window['good'] else 'not a pulse'}, polarity {window.get('polarity_ok', '-')}")

    # BAND REJECTION OF EACH WINDOW, on the pulse bench's record span
    rejections, _, unrested = pulse_bench.rejections(wave, pulse_bench.spans(wave, vdd, N_PULSES))

    # BPSK AS DRIVEN, sampled from 0.5 to 2 ns after each trigger, against the reference PRBS
    if triggers.size != N_PULSES:
        raise measure.MeasurementError(f"pulse_tgl toggled {triggers.size} times, {N_PULSES} expected")
    levels = [int(measure.average(time, wave["v(bpsk)"], edge + 0.5e-9, edge + 2.0e-9) > half) for edge in triggers]

    # ENERGY FROM start_tx TO SLEEP, AND IDLE CURRENT
    sleeps = measure.crossings(time, wave["v(seq_busy)"], half, "fall")
    if sleeps.size != 1:
        raise measure.MeasurementError(f"busy fell {sleeps.size} times, once expected")
    supply = -wave["i(vsup)"] * vdd
    energy = measure.integral(time, supply, starts[0], sleeps[0] + 2e-9)
    if time[-1] - sleeps[0] < IDLE + 10e-9:
        raise measure.MeasurementError(f"the record ends {(time[-1] - sleeps[0]) * 1e9:.1f} ns after busy falls, "
                                       f"too soon for the idle current")
    idle = -measure.average(time, wave["i(vsup)"], time[-1] - IDLE, time[-1])
except measure.MeasurementError as error:
    sys.exit(f"burst.dat: {error}")

# SEQUENCER LEAKAGE, which d_cosim leaves out of the supply
try:
    gates = leakage.synthesize(folder)
    sequencer = leakage.measure(gates, os.environ["SIGNOFF_CORNER"], folder / "leakage.log")
except measure.MeasurementError as error:
    sys.exit(f"sequencer leakage: {error}")

for line in unrested:
    print(line)
for index, value in enumerate(rejections):
    if value is not None:
        print(f"rej_window{index}_db = {value:.5g}")
if unrested:
    print("band_rej_db is not measured: a window did not come to rest")
else:
    print(f"band_rej_db = {psd.worst(rejections):.5g}")
print("pulses =", found)
print("windows =", len(windows))
print("triggers =", triggers.size)
print("bpsk_errors =", sum(level != bit for level, bit in zip(levels, bits)))
print(f"pulse_energy_pj = {energy / N_PULSES * 1e12:.4g}")
print(f"seq_leak_ua = {sequencer:.4g}")
print(f"idle_blocks_ua = {idle * 1e6:.4g}")
print(f"idle_ua = {idle * 1e6 + sequencer:.4g}")
