import argparse
import os
import pickle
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
CORNERS = {"yield": ["slow_cold"], "sweep": ["typ", "slow", "fast", "slow_cold"], "noise": ["typ", "slow"]}
PARALLEL = 3
DRAWS = 10_000
SEED = 20
PEAK_TOLERANCE = 0.06
LOSS_LIMIT_DB = 2.0
AMPLITUDES = np.array([0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0])
DUTIES = np.array([0.45, 0.47, 0.49, 0.50, 0.51, 0.53, 0.55])
NOISE_BAND = (3.5e6, 4.5e6)


# BENCH RUNS

def simulate(config, kind, corner):
    """One signoff sim of the model bench, asked to leave its blocks for this record."""
    out = ROOT / "build" / "signoff" / f"model_record_{kind}_{corner}"
    command = ["signoff", "sim", config, "model", "--corner", corner, "--samples", "0", "--out", str(out.relative_to(ROOT))]
    environment = dict(os.environ, ALMPI_MODEL_RECORD=kind)
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    kept = out / "spec" / "model" / corner / "record.pkl"
    if done.returncode != 0 or not kept.exists():
        return corner, None, f"signoff sim failed at {corner} (exit {done.returncode}): {log.strip().splitlines()[-1] if log.strip() else 'no output'}"
    with open(kept, "rb") as stream:
        return corner, pickle.load(stream), log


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
    group = ladder.group("gm_in")
    load = group.units * np.asarray(group.y11)
    front = kept["front"]
    # the attenuator's admittance is measured from 1 MHz up; below it the rppd arms are resistive
    admittance = np.interp(np.log10(frequency), np.log10(front.frequency), front.admittance.real)
    admittance = admittance + 1j * np.interp(np.log10(frequency), np.log10(front.frequency), front.admittance.imag)
    output = ladders.output_noise(ladder, unit, atten * np.abs(admittance / (admittance + load)))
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


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.records")
    parser.add_argument("kind", choices=sorted(CORNERS))
    parser.add_argument("--config", default="signoff/almpi.toml")
    arguments = parser.parse_args(argv)
    command = f"python3 -m model.records {arguments.kind}" + (f" --config {arguments.config}" if arguments.config != "signoff/almpi.toml" else "")
    RECORDS.mkdir(parents=True, exist_ok=True)

    started = time.monotonic()
    with ThreadPoolExecutor(PARALLEL) as pool:
        runs = list(pool.map(lambda corner: simulate(arguments.config, arguments.kind, corner), CORNERS[arguments.kind]))
    failures = {corner: log for corner, kept, log in runs if kept is None}
    analysed = {}
    for corner, kept, log in runs:
        if kept is None:
            continue
        try:
            analysed[corner] = (kept, {"yield": yield_record, "sweep": sweep_record, "noise": noise_record}[arguments.kind](kept))
        except Exception as error:  # noqa: BLE001, every failure goes into the record
            failures[corner] = f"model failed: {type(error).__name__}: {error}"
    seconds = time.monotonic() - started

    if arguments.kind == "yield":
        if analysed:
            kept, result = analysed["slow_cold"]
            write_yield(kept, result, command, seconds)
        else:
            (RECORDS / "yield.md").write_text(f"# Mismatch yield of the model, made by `{command}`\n\nfailed: {failures['slow_cold']}\n")
    elif arguments.kind == "sweep":
        write_sweep(analysed, command, seconds, failures)
    else:
        write_noise(analysed, command, seconds, failures)

    for corner, reason in failures.items():
        print(f"{corner}: {reason}", file=sys.stderr)
    print(f"{arguments.kind}: {len(analysed)} of {len(CORNERS[arguments.kind])} corners in {seconds:.0f} s, written to {RECORDS.relative_to(ROOT)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
