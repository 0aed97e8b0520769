import argparse
import math
import os
import pickle
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from matplotlib.figure import Figure

from benches import common
from design import pi
from model import ladder as ladders
from model import transient

ROOT = common.ROOT
RECORDS = ROOT / "doc" / "records"
CORNERS = {"yield": ["slow_cold"], "sweep": ["typ", "slow", "fast", "slow_cold"], "noise": ["typ", "slow"],
           "attribution": ["fast", "slow_cold", "slow_cold_1v32"]}
CROSSINGS = {"slow_cold_1v32": ("slow_cold", ("vdd=1.32", "vddd=1.32"), "ss, -40 C, 1.32 V, wcs")}
PARALLEL = 2
SQUARE_FIGURES = ("code", "vout_mv", "thd_dbc", "h3_rej_db", "h3_rej_x_db", "power_mw", "vcm_shift_mv", "settle_pct")
DRAWS = 10_000
SEED = 20
PEAK_TOLERANCE = 0.06
LOSS_LIMIT_DB = 2.0
AMPLITUDES = np.array([0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0])
DUTIES = np.array([0.45, 0.47, 0.49, 0.50, 0.51, 0.53, 0.55])
NOISE_BAND = (3.5e6, 4.5e6)


# BENCH RUNS

def corner_arguments(corner):
    """signoff sim's arguments for a corner or a named crossing."""
    if corner in CROSSINGS:
        base, settings, _ = CROSSINGS[corner]
        return ["--corner", base, *(argument for setting in settings for argument in ("--at", setting))]
    return ["--corner", corner]


def signoff_sim(config, bench, corner, out, environment=None):
    """One signoff sim of a bench at a corner, and the folder of its single run."""
    command = ["signoff", "sim", config, bench, *corner_arguments(corner), "--samples", "0", "--out", str(out.relative_to(ROOT))]
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    log = (done.stdout + done.stderr).strip()
    folders = sorted(path for path in (out / "spec" / bench).glob("*") if path.is_dir())
    # signoff sim also exits 1 when a row is missed, as the square's h3 rejection is at these corners, so
    # the caller judges the run by what the bench left in its folder
    if done.returncode not in (0, 1) or len(folders) != 1:
        last = log.splitlines()[-1] if log else "no output"
        raise RuntimeError(f"signoff sim {bench} failed at {corner} (exit {done.returncode}, {len(folders)} run folders): {last}")
    return folders[0]


def simulate(config, kind, corner):
    """One signoff sim of the model bench, asked to leave its blocks for this record."""
    out = ROOT / "build" / "signoff" / f"model_record_{kind}_{corner}"
    try:
        folder = signoff_sim(config, "model", corner, out, dict(os.environ, ALMPI_MODEL_RECORD=kind))
    except RuntimeError as error:
        return corner, None, str(error)
    kept = folder / "record.pkl"
    if not kept.exists():
        return corner, None, f"the model bench left no record at {corner}"
    with open(kept, "rb") as stream:
        return corner, pickle.load(stream), ""


def bench_figures(text, names):
    """The named figures from a bench's printed 'name = number' lines; each must be there exactly once."""
    found = {}
    for line in text.splitlines():
        parts = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not parts or parts.group(1) not in names:
            continue
        name, value = parts.groups()
        if name in found:
            raise ValueError(f"{name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError(f"{name} = {value} is not a number") from None
        if not math.isfinite(found[name]):
            raise ValueError(f"{name} = {value} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{missing[0]} is not printed")
    return found


def transistors(config, corner):
    """The square bench at a corner. It prints settle_pct last, so every figure must be there."""
    out = ROOT / "build" / "signoff" / f"attribution_square_{corner}"
    try:
        folder = signoff_sim(config, "square", corner, out)
        return corner, bench_figures((folder / "command.log").read_text(), SQUARE_FIGURES), ""
    except (RuntimeError, OSError, ValueError) as error:
        return corner, None, str(error)


# YIELD

def draw_errors(sigma, draws=DRAWS, seed=SEED):
    """Each unit's own gm error, and the bias's common share, as relative errors of each group."""
    unit_sigma, bias_sigma, _ = sigma
    generator = np.random.default_rng(seed)
    common_error = generator.normal(0.0, bias_sigma, draws)
    errors = {}
    for group in pi.LADDER.groups:
        own = generator.normal(0.0, unit_sigma, (draws, group.units)).mean(axis=1)
        errors[group.name] = own + common_error
    return errors


def yield_record(kept):
    # the peak alone needs no stopband, so a fine grid around it keeps the parabola's error small
    ladder = ladders.resampled(kept["ladder"], np.geomspace(3.2e6, 5.0e6, 901))
    errors = draw_errors(kept["sigma"])
    peaks, losses = [], []
    for start in range(0, DRAWS, 500):
        chunk = {name: value[start:start + 500] for name, value in errors.items()}
        peak_hz, peak_db = ladders.peaks(ladder.frequency, 20 * np.log10(np.abs(ladders.gain(ladder, chunk))))
        peaks.append(peak_hz)
        losses.append(-peak_db)
    peaks, losses = np.concatenate(peaks), np.concatenate(losses)
    inside = (np.abs(peaks / common.TARGET_HZ - 1) <= PEAK_TOLERANCE) & (losses <= LOSS_LIMIT_DB)
    nominal_hz, nominal_db = ladders.peaks(ladder.frequency, 20 * np.log10(np.abs(ladders.gain(ladder))))
    return {"peaks": peaks, "losses": losses, "share": float(inside.mean()), "nominal_hz": float(nominal_hz),
            "nominal_db": float(-nominal_db), "sigma_pct": float(100 * np.std(peaks) / np.mean(peaks))}


def write_yield(kept, result, command, seconds):
    unit_sigma, bias_sigma, total_sigma = kept["sigma"]
    lines = [f"# Mismatch yield of the model at {kept['corner']}, made by `{command}` in {seconds:.0f} s", "",
             f"{DRAWS} draws (seed {SEED}) holding code {kept['code']}, the slow code. Each unit's gm error and the",
             "bias's share common to every unit are drawn from the sigmas of the mismatch block run.", "",
             "| figure | value |", "|---|---|",
             f"| unit gm sigma, own part | {100 * unit_sigma:.3f} % |",
             f"| unit gm sigma, bias part (common) | {100 * bias_sigma:.3f} % |",
             f"| unit gm sigma, unit with its own bias | {100 * total_sigma:.3f} % |",
             f"| peak without mismatch | {result['nominal_hz'] / 1e6:.4f} MHz |",
             f"| transistor peak without mismatch | {kept['transistor_peak_hz'] / 1e6:.4f} MHz |",
             f"| peak mean | {np.mean(result['peaks']) / 1e6:.4f} MHz |",
             f"| peak sigma | {result['sigma_pct']:.3f} % |",
             f"| peak range | {result['peaks'].min() / 1e6:.4f} to {result['peaks'].max() / 1e6:.4f} MHz |",
             f"| worst loss | {result['losses'].max():.3f} dB |",
             f"| share within 4.00 MHz +/-6 % and loss within 2.0 dB | {result['share']:.4f} |", ""]
    (RECORDS / "yield.md").write_text("\n".join(lines))

    figure = Figure(figsize=(6, 3.5))
    axes = figure.subplots()
    axes.hist(result["peaks"] / 1e6, bins=60, color="tab:blue")
    for edge in (1 - PEAK_TOLERANCE, 1 + PEAK_TOLERANCE):
        if abs(edge * 4 - np.mean(result["peaks"]) / 1e6) < 0.5:
            axes.axvline(edge * 4, color="tab:red")
    axes.set_xlabel("peak frequency (MHz)")
    axes.set_ylabel("draws")
    axes.set_title(f"Model, {DRAWS} mismatch draws at {kept['corner']}, code {kept['code']}")
    figure.tight_layout()
    figure.savefig(RECORDS / "yield.png", dpi=120)


# SWEEP

def sweep_record(kept):
    nominal = kept["vddd"]
    by_amplitude = transient.run(kept["ladder"], kept["transfer"], nominal * AMPLITUDES, front=kept["front"])
    by_duty = [transient.run(kept["ladder"], kept["transfer"], [nominal], duty=duty, front=kept["front"]) for duty in DUTIES]
    return {"amplitude": by_amplitude, "duty": by_duty}


def write_sweep(results, command, seconds, failures):
    lines = [f"# Output and THD of the model against the carrier, made by `{command}` in {seconds:.0f} s", "",
             "The model's ladder in time (fixed-step RK4, 256 steps a period, the last 8 of 40 periods), each",
             "group's gm the unit's DC transfer, the square carrier through the attenuator. The nominal carrier is",
             "vddd at each buffer, so the drive is +/-vddd differential.", "",
             "| corner | code | carrier / nominal | duty (%) | output (mV peak) | THD (dBc) |", "|---|---|---|---|---|---|"]
    for corner, (kept, result) in results.items():
        amplitude = result["amplitude"]
        for scale, out, thd in zip(AMPLITUDES, amplitude.fundamental, amplitude.thd_dbc):
            lines.append(f"| {corner} | {kept['code']} | {scale:.2f} | 50 | {1000 * out:.2f} | {thd:.2f} |")
        for duty, run in zip(DUTIES, result["duty"]):
            lines.append(f"| {corner} | {kept['code']} | 1.00 | {100 * duty:.0f} | {1000 * run.fundamental[0]:.2f} | {run.thd_dbc[0]:.2f} |")
    lines += [f"| {corner} | | | | failed | {reason} |" for corner, reason in failures.items()]
    (RECORDS / "sweep.md").write_text("\n".join(lines) + "\n")


# NOISE

def noise_record(kept):
    ladder = kept["wide"]
    densities = kept["densities"]
    frequency = ladder.frequency
    unit = np.interp(np.log10(frequency), np.log10(densities["frequency"]), densities["unit"])
    atten = np.interp(np.log10(frequency), np.log10(densities["frequency"]), densities["atten"])
    front = kept["front"]
    output = ladders.output_noise(ladder, unit, atten * np.abs(front.share_at_x(frequency)))
    units_only = ladders.output_noise(ladder, unit)
    band = ladders.integrated(frequency, output, *NOISE_BAND)
    return {"frequency": frequency, "output": output, "units": units_only, "band": band,
            "quiet_share": float(100 * (1 - (densities["quiet"][0:] / densities["unit"]) ** 2)[np.argmin(np.abs(densities["frequency"] - 4e6))])}


def write_noise(results, command, seconds, failures):
    lines = [f"# Output noise of the model, made by `{command}` in {seconds:.0f} s", "",
             "This is an estimate from .noise: each unit's output current noise density and the attenuator's",
             "noise at x, from the block runs at the corner, summed as powers through the model's ladder.",
             "Common-mode noise (bias, cmfb) is left out, because it does not reach the differential output.", "",
             "| corner | code | density at 4 MHz (nV/rtHz) | in 3.5 to 4.5 MHz (uV rms) | units' share | rppd share of unit noise |",
             "|---|---|---|---|---|---|"]
    for corner, (kept, result) in results.items():
        at_4 = np.argmin(np.abs(result["frequency"] - 4e6))
        share = 100 * (result["units"][at_4] / result["output"][at_4]) ** 2
        lines.append(f"| {corner} | {kept['code']} | {1e9 * result['output'][at_4]:.1f} | {1e6 * result['band']:.1f} | "
                     f"{share:.1f} % | {result['quiet_share']:.1f} % |")
    lines += [f"| {corner} | | failed | {reason} | | |" for corner, reason in failures.items()]
    (RECORDS / "noise.md").write_text("\n".join(lines) + "\n")

    figure = Figure(figsize=(6, 3.5))
    axes = figure.subplots()
    for corner, (_, result) in results.items():
        axes.loglog(result["frequency"], 1e9 * result["output"], label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.set_title("Model output noise, estimate from .noise")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(RECORDS / "noise.png", dpi=120)


# ATTRIBUTION

def attribution_record(kept):
    """Third-harmonic shares at the nominal carrier (+/-vddd), and the linear part from the frequency model."""
    ladder, front = kept["ladder"], kept["front"]
    found = transient.attribute(ladder, kept["transfer"], kept["vddd"], front=front)
    carrier = np.array([transient.CARRIER_HZ, 3 * transient.CARRIER_HZ])
    response = np.abs(ladders.gain(ladders.resampled(ladder, carrier)) * front.x_per_drive(carrier))
    return {"shares": found, "frequency_linear_db": found.rejection_db(found.drive) + float(20 * np.log10(response[0] / response[1]))}


def largest_share(shares):
    """The group whose third-harmonic share is the largest."""
    if not shares:
        raise ValueError("no group shares")
    return max(shares, key=lambda name: abs(shares[name]))


def _share_cell(found, share):
    return f"{found.rejection_db(share):.2f} dB at {found.phase_deg(share):+.0f} deg"


def write_attribution(results, measured, command, seconds, failures):
    corners = CORNERS["attribution"]
    lines = [f"# Third-harmonic attribution of the model, made by `{command}` in {seconds:.0f} s", "",
             "The model's ladder in time with the nominal carrier (+/-vddd at the buffers) through the measured",
             "front end, solved with every unit group nonlinear, with every group linear, and with each group alone",
             "made linear. A share is the output's third harmonic over its fundamental, turned to the fundamental's",
             "phase. The units' part is the full share less the linear one, and a group's share is the full share",
             "less the share with that group linear. Each is given as the rejection it would give alone, and its",
             "phase against the linear part (0 deg adds in phase). The transistors' figures are the square bench's",
             "at the same corner.", ""]
    for corner in corners:
        if corner in CROSSINGS:
            base, settings, meaning = CROSSINGS[corner]
            lines.append(f"{corner} is {meaning}: `signoff sim` at {base} with {' and '.join(f'--at {setting}' for setting in settings)}.")
    lines += ["", "| corner | code | carrier (V) | output, transistors (mV) | output, model (mV) | rejection, transistors (dB) "
              "| rejection, model (dB) | linear part (dB) | linear part, frequency model (dB) | units' part |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        square = measured.get(corner)
        code = f"{square['code']:.0f}" if square else "failed"
        vout = f"{square['vout_mv']:.2f}" if square else "failed"
        rejection = f"{square['h3_rej_db']:.2f}" if square else "failed"
        if corner not in results:
            lines.append(f"| {corner} | {code} | | {vout} | failed | {rejection} | failed | | | |")
            continue
        kept, result = results[corner]
        found = result["shares"]
        if not square or int(square["code"]) != kept["code"]:
            code = f"{kept['code']} (transistors {code})"
        lines.append(f"| {corner} | {code} | {kept['vddd']:.2f} | {vout} | {1000 * found.fundamental:.2f} | {rejection} | "
                     f"{found.rejection_db(found.full):.2f} | {found.rejection_db(found.linear):.2f} | "
                     f"{result['frequency_linear_db']:.2f} | {_share_cell(found, found.units)} |")

    shown = [corner for corner in corners if corner in results]
    lines += ["", "Each group's share:", "", "| group | units | " + " | ".join(shown) + " |", "|---|---|" + "---|" * len(shown)]
    for group in pi.LADDER.groups:
        cells = [_share_cell(results[corner][1]["shares"], results[corner][1]["shares"].groups[group.name]) for corner in shown]
        lines.append(f"| {group.name} | {group.units} | " + " | ".join(cells) + " |")
    totals = [_share_cell(results[corner][1]["shares"], sum(results[corner][1]["shares"].groups.values())) for corner in shown]
    lines.append("| sum of the groups | | " + " | ".join(totals) + " |")
    lines.append("| largest | | " + " | ".join(largest_share(results[corner][1]["shares"].groups) for corner in shown) + " |")
    lines += ["", "The sum of the groups differs from the units' part by what the groups' distortion does to each other."]
    if failures:
        lines += ["", "Failed runs:", ""] + [f"- {name}: {reason}" for name, reason in failures.items()]
    (RECORDS / "attribution.md").write_text("\n".join(lines) + "\n")


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.records")
    parser.add_argument("kind", choices=sorted(CORNERS))
    parser.add_argument("--config", default="signoff/almpi.toml")
    arguments = parser.parse_args(argv)
    command = f"python3 -m model.records {arguments.kind}" + (f" --config {arguments.config}" if arguments.config != "signoff/almpi.toml" else "")
    RECORDS.mkdir(parents=True, exist_ok=True)

    started = time.monotonic()
    jobs = [("model", corner) for corner in CORNERS[arguments.kind]]
    if arguments.kind == "attribution":
        # the square runs take several times as long as the model's, so they go first
        jobs = [("square", corner) for corner in CORNERS[arguments.kind]] + jobs

    def run(job):
        bench, corner = job
        if bench == "model":
            return bench, *simulate(arguments.config, arguments.kind, corner)
        return bench, *transistors(arguments.config, corner)

    with ThreadPoolExecutor(PARALLEL) as pool:
        runs = list(pool.map(run, jobs))
    failures = {f"{bench} at {corner}" if arguments.kind == "attribution" else corner: log
                for bench, corner, kept, log in runs if kept is None}
    measured = {corner: figures for bench, corner, figures, _ in runs if bench == "square" and figures is not None}
    analyses = {"yield": yield_record, "sweep": sweep_record, "noise": noise_record, "attribution": attribution_record}
    analysed = {}
    for bench, corner, kept, log in runs:
        if bench != "model" or kept is None:
            continue
        try:
            analysed[corner] = (kept, analyses[arguments.kind](kept))
        except Exception as error:  # noqa: BLE001, every failure goes into the record
            failures[f"model at {corner}" if arguments.kind == "attribution" else corner] = f"model failed: {type(error).__name__}: {error}"
    seconds = time.monotonic() - started

    if arguments.kind == "yield":
        if analysed:
            kept, result = analysed["slow_cold"]
            write_yield(kept, result, command, seconds)
        else:
            (RECORDS / "yield.md").write_text(f"# Mismatch yield of the model, made by `{command}`\n\nfailed: {failures['slow_cold']}\n")
    elif arguments.kind == "sweep":
        write_sweep(analysed, command, seconds, failures)
    elif arguments.kind == "noise":
        write_noise(analysed, command, seconds, failures)
    else:
        write_attribution(analysed, measured, command, seconds, failures)

    for corner, reason in failures.items():
        print(f"{corner}: {reason}", file=sys.stderr)
    print(f"{arguments.kind}: {len(analysed)} of {len(CORNERS[arguments.kind])} corners in {seconds:.0f} s, written to {RECORDS.relative_to(ROOT)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
