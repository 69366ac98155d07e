import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from frotx import measure, model_fit, psd, pulse_bench  # noqa: E402

CELLS = {"frotx_bias", "frotx_pwgen", "frotx_dco", "frotx_splitter", "frotx_pa_core"}
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|interrupted due to error")
FAILED_MEASURE = re.compile(r"meas\w*\s.*failed|Error: measure", re.I)
PULSE_COLUMNS = ["v(pad)", "v(xtx.pa_en)", "v(xtx.pc)", "v(bpsk)", "v(pulse_tgl)", "v(xtx.pd)"]
MODEL_COLUMNS = {"v(pad)": "v(pad)", "v(xtx.pa_en)": "v(pa_en)", "v(xtx.pc)": "v(pc)", "v(bpsk)": "v(bpsk)"}
CHECKED_UNITS = (255, 170, 15)
SHARP = 4              # the model DCO's edge sharpness
EDGE = 50e-12          # ramp of the model deck's window sources
WIRE_OUT = 20e-15      # frotx_tx's wire load on rfout
PAD = 0.5e-12          # frotx_antenna's pad capacitance
MISMATCH_SWEEP = (0, 1, 2, 3, 4, 5, 6, 8, 10)   # percent
LONG_BIN, LONG_SAMPLE = 0.1e6, 20e9             # the long burst's 8 us needs bins under 1 MHz
RUNNING = 1.4e-9       # the DCO runs are timed from here, past their start-up

# Stimulus of the pulse deck: first trigger source edge, spacing, DCO enable
T_FIRST, SPACING, T_DCO = 8.5e-9, 8.013e-9, 4.5e-9

folder = Path(os.environ["SIGNOFF_DIR"])
header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
vdd = float(os.environ["SIGNOFF_VDD"])
half = vdd / 2


class SimulationError(Exception):
    pass


def prepare(deck, run):
    """The bench deck DECK in its own folder RUN, on the corner's models and the listed cells.

    Include lines of the kit's library and of the listed cells give way to signoff's header and
    netlist, vdd takes the corner's value, and other relative paths are taken from benches/ unless
    RUN holds the file.
    """
    run.mkdir(parents=True, exist_ok=True)
    lines = []
    for number, line in enumerate((ROOT / "benches" / deck).read_text().split("\n")):
        words = line.split()
        if number and words[:1] == [".lib"]:
            lines += [f".include {header}", f".include {netlist}"]
            continue
        if words[:1] == [".include"] and Path(words[1]).stem in CELLS:
            continue
        if words[:1] == [".param"] and words[1].startswith("vdd="):
            line = f".param vdd={vdd}"
        if words[:1] in ([".include"], ["pre_osdi"]) and not words[1].startswith("/"):
            if not (run / words[1]).exists():
                line = line.replace(words[1], str((ROOT / "benches" / words[1]).resolve()), 1)
        lines.append(line)
    (run / deck).write_text("\n".join(lines))
    if "SPICE_USERINIT_DIR" not in os.environ:
        (run / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    return run / deck


def simulate(deck, run):
    """Run DECK in RUN and return its log; any ngspice error but a failed measure raises."""
    path = prepare(deck, run)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=run, capture_output=True, text=True, timeout=3600)
    log = done.stdout + done.stderr
    (run / "run.log").write_text(log)
    errors = [line for line in log.split("\n") if ERROR.search(line) and not FAILED_MEASURE.search(line)]
    if done.returncode != 0 or errors:
        raise SimulationError(f"{run.name}/{deck}: exit {done.returncode}, {errors[:2]}")
    return log


def printed(log, name):
    """The number that a deck echoed as 'name = value'."""
    found = re.findall(rf"^{name} = (\S+)$", log, re.M)
    if not found:
        raise measure.MeasurementError(f"the log prints no {name}")
    return float(found[-1])


def model_record(path, columns):
    """A model run's record, with the time points that ngspice repeats at source breakpoints dropped."""
    wave = measure.read_record(path)
    keep = np.append(np.diff(wave["time"]) > 0, True)
    return {"time": wave["time"][keep], **{ours: wave[theirs][keep] for ours, theirs in columns.items()}}


def model_figures(path):
    return pulse_bench.figures(model_record(path, MODEL_COLUMNS), vdd)


def parameters(path, values):
    path.write_text(".param " + " ".join(f"{name}={value:.8g}" for name, value in values.items()) + "\n")


try:
    # TRANSISTOR PULSE, trimmed in its own run
    log = simulate("pulse.sp", folder / "pulse")
    record = pulse_bench.read(folder / "pulse" / "pulse.dat", PULSE_COLUMNS)
    transistor, unrested = pulse_bench.figures(record, vdd)
    for line in unrested:
        print(f"transistor {line}")
    drv, cap, bias = (int(printed(log, f"trim_{name}")) for name in ("drv", "cap", "bias"))
    trim_f = printed(log, "trim_mhz") * 1e6

    # WINDOW TIMING, from the trigger source edges to the pwgen's outputs at mid-rail
    time = record["time"]
    sources = np.array([T_FIRST + k * SPACING + (k % 4) * 0.25 / trim_f for k in range(pulse_bench.WINDOWS)])
    delays = {
        "on_rise": model_fit.edge_delays(time, record["v(xtx.pa_en)"], half, sources, "rise"),
        "on_fall": model_fit.edge_delays(time, record["v(xtx.pa_en)"], half, sources, "fall"),
        "pc_rise": model_fit.edge_delays(time, record["v(xtx.pc)"], half, sources, "rise"),
        "pc_fall": model_fit.edge_delays(time, record["v(xtx.pc)"], half, sources, "fall"),
        "pd_fall": model_fit.edge_delays(time, record["v(xtx.pd)"], half, sources, "fall"),
        "pd_rise": model_fit.edge_delays(time, record["v(xtx.pd)"], half, sources, "rise"),
    }
    windows = {name: float(np.mean(value[0::2])) - EDGE / 2 for name, value in delays.items()}
    windows["odd_lag"] = float(np.mean([np.mean(value[1::2]) - np.mean(value[0::2]) for value in delays.values()]))
    toggles = measure.crossings(time, record["v(pulse_tgl)"], half, "rise")
    dco_delay = float(toggles[0] - T_FIRST) - EDGE / 2

    # DCO AT THE TRIMMED CODE AND ITS NEIGHBOURS
    codes = folder / "dco" / "model_codes.inc"
    codes.parent.mkdir(parents=True, exist_ok=True)
    parameters(codes, {"trim_drv": drv, "trim_cap": cap, "trim_f": trim_f})
    simulate("model_dco.sp", folder / "dco")
    ring = measure.read_record(folder / "dco" / "model_dco.dat")
    neighbours = {"v(rf_c)": (drv, cap), "v(rf_cd)": (drv, max(cap - 1, 0)), "v(rf_cu)": (drv, min(cap + 1, 63)),
                  "v(rf_dd)": (max(drv - 1, 0), cap), "v(rf_du)": (min(drv + 1, 7), cap)}
    points, starts = [], []
    for name, (point_drv, point_cap) in neighbours.items():
        f = measure.frequency(ring["time"], ring[name], half, start=RUNNING, cycles=4)
        points.append((point_drv, point_cap, f))
        starts.append(f * model_fit.start_delay(ring["time"], ring["v(en)"], ring[name], half)
                      - model_fit.first_rise(SHARP))
    law = model_fit.dco_law(points)

    # PA CORE: HOLD RESISTANCES, CAPACITANCES, SWING AGAINST UNITS
    log = simulate("model_hold.sp", folder / "hold")
    hold = {name: printed(log, name) for name in ("r_up_a", "r_up_b", "r_down_a", "r_down_b", "r_pc", "r_pd")}
    log = simulate("cmatch.sp", folder / "cmatch")
    caps = {name: printed(log, name) * 1e-12 for name in ("ca_pf", "cb_pf", "c_na_pf", "c_nb_pf", "c_out_pf")}
    codes = folder / "pa" / "model_codes.inc"
    codes.parent.mkdir(parents=True, exist_ok=True)
    parameters(codes, {"trim_drv": drv, "trim_cap": cap, "trim_f": trim_f})
    simulate("model_pa.sp", folder / "pa")
    swing = {}
    for bits in CHECKED_UNITS:
        run = measure.read_record(folder / "pa" / f"model_pa_{bits}.dat")
        (start, end), = measure.windows(run["time"], run["v(pa_en)"], half)
        swing[bits] = pulse_bench.rf_swing(run["time"], run["v(pad)"], start, end, 1 / trim_f)

    # MODEL PARAMETERS
    c_couple = (caps["ca_pf"] + caps["cb_pf"]) / 2
    fit = {
        "dco_f": trim_f, "dco_drv": drv, "dco_cap": cap, "dco_g0": law[0], "dco_gu": law[1], "dco_cu": law[2],
        "dco_n_start": float(np.mean(starts)), "dco_sharp": SHARP, "dco_delay": dco_delay,
        "pa_units": 255,
        "pa_r_up": model_fit.ALL_WEIGHTS * (hold["r_up_a"] + hold["r_up_b"]) / 2,
        "pa_r_down": model_fit.ALL_WEIGHTS * (hold["r_down_a"] + hold["r_down_b"]) / 2,
        "pa_v_switch": half, "pa_r_pc": hold["r_pc"], "pa_r_pd": hold["r_pd"],
        "pa_c_na": caps["c_na_pf"], "pa_c_nb": caps["c_nb_pf"],
        "c_couple": c_couple, "mismatch": (caps["ca_pf"] - caps["cb_pf"]) / c_couple, "c_out": caps["c_out_pf"] + WIRE_OUT + PAD,
        **windows,
    }

    # MODEL RUNS: the pulse at all units, then the swing at fewer
    model = {}
    for bits in CHECKED_UNITS:
        run = folder / f"model_{bits}"
        run.mkdir(parents=True, exist_ok=True)
        parameters(run / "model_fit.inc", {**fit, "pa_units": bits})
        simulate("model.sp", run)
        model[bits] = model_figures(run / "model.dat")
except (SimulationError, subprocess.TimeoutExpired) as error:
    sys.exit(f"model bench: {error}")
except (measure.MeasurementError, psd.RecordError, KeyError, ValueError) as error:
    sys.exit(f"model bench: {error}")

# FIGURES
for name, value in fit.items():
    print(f"fit_{name} = {value:.6g}")
print(f"f_model_mhz = {model_fit.dco_frequency(law, drv, cap) / 1e6:.6g}")
print(f"f_trim_mhz = {trim_f / 1e6:.6g}")
for (point_drv, point_cap, f), cycles in zip(points, starts):
    print(f"dco_drv{point_drv}_cap{point_cap}_mhz = {f / 1e6:.6g}")
for bits in CHECKED_UNITS:
    weight = model_fit.weight(bits)
    print(f"vpp_w{weight}_mv = {swing[bits] * 1e3:.4g}")
    print(f"model_vpp_w{weight}_mv = {model[bits][0]['vpp_mv']:.4g}")
values, unrested = model[255]
for line in unrested:
    print(f"model {line}")
for index in range(pulse_bench.WINDOWS):
    if f"rej_window{index}_db" in values:
        print(f"model_rej_window{index}_db = {values[f'rej_window{index}_db']:.4g}")
if "band_rej_db" in values:
    print(f"model_rej_db = {values['band_rej_db']:.4g}")
if "band_rej_db" in transistor:
    print(f"transistor_rej_db = {transistor['band_rej_db']:.4g}")
if "band_rej_db" in values and "band_rej_db" in transistor:
    print(f"rej_err_db = {model_fit.rejection_error(values['band_rej_db'], transistor['band_rej_db']):.4g}")
else:
    print("rej_err_db is not measured: a window of the model or of the transistor pulse did not come to rest")

# SWEEPS, outside CI: band rejection against capacitor mismatch, and a long PRBS burst
if "--sweeps" in sys.argv:
    try:
        for percent in MISMATCH_SWEEP:
            run = folder / f"sweep_m{percent}"
            run.mkdir(parents=True, exist_ok=True)
            parameters(run / "model_fit.inc", {**fit, "mismatch": percent / 100})
            simulate("model.sp", run)
            values, _ = model_figures(run / "model.dat")
            if "band_rej_db" in values:
                print(f"sweep_m{percent}_rej_db = {values['band_rej_db']:.4g}")
            else:
                print(f"sweep at {percent} % mismatch: a window did not come to rest")
        run = folder / "long_burst"
        run.mkdir(parents=True, exist_ok=True)
        parameters(run / "model_fit.inc", fit)
        simulate("model_burst.sp", run)
        wave = model_record(run / "model_burst.dat", {"v(pad)": "v(pad)"})
        frequency, power = psd.spectrum(wave["time"], wave["v(pad)"], bin_hz=LONG_BIN, sample_hz=LONG_SAMPLE)
        low, high = psd.band_peak(frequency, power, psd.LOW_BAND), psd.band_peak(frequency, power, psd.IN_BAND)
        print(f"long_burst_rej_db = {10 * np.log10(high / low):.4g}")
        keep = frequency <= 6e9
        np.savetxt(run / "spectrum.txt", np.column_stack([frequency[keep], power[keep]]), header="hz psd")
    except (SimulationError, subprocess.TimeoutExpired, measure.MeasurementError, psd.RecordError) as error:
        sys.exit(f"model sweeps: {error}")
