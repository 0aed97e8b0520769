import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from design import pi  # noqa: E402
from doc.collect import CollectError, read_record  # noqa: E402

CORNERS = ("typ", "slow", "fast", "slow_cold")
TICKS_MHZ = (0.5, 1, 2, 4, 8, 12, 20)
SIZE = (6, 4)
DPI = 100
LARGEST_BYTES = 100_000
# model.records keeps only summaries for these, so their own pictures are the plots
MODEL_PICTURES = {"yield": "yield histogram", "noise": "output noise spectrum"}


class Missing(Exception):
    pass


# RECORDS

def curve_records(records, kind):
    found = {}
    for corner in CORNERS:
        path = Path(records) / f"curves_{kind}_{corner}.csv"
        if not path.exists():
            raise Missing(f"{path} (make curves)")
        made_by, rows = read_record(path)
        found[corner] = (made_by, rows)
    return found


def column(rows, name):
    return np.array([float(row[name]) for row in rows])


def markdown_rows(path, columns):
    """Body rows of the one markdown table in a record whose header has `columns` cells."""
    lines = [line for line in Path(path).read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3 or len(lines[0].strip("|").split("|")) != columns:
        raise Missing(f"{path} holds no table of {columns} columns")
    return [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines[2:]]


# FIGURES

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > LARGEST_BYTES:
        raise SystemExit(f"{path} is {size} bytes, over {LARGEST_BYTES}")
    return path


def run_note(axes, made_by):
    commit = re.search(r"collected at (\S+) by", made_by)
    axes.annotate(f"make curves, {commit.group(1) if commit else made_by}", (0.99, 0.01), xycoords="figure fraction",
                  ha="right", va="bottom", fontsize=7, color="0.4")


def response(records, out, kind, label):
    runs = curve_records(records, "response")
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (_, rows) in runs.items():
        axes.semilogx(column(rows, "freq_hz") / 1e6, column(rows, kind), label=corner)
    if kind == "x_db":
        frequency = np.geomspace(0.5e6, 20e6, 400)
        axes.semilogx(frequency / 1e6, 20 * np.log10(np.abs(pi.ladder_gain(frequency))), "k--", label="prototype at 4 MHz")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel(f"gain from {label} (dB)")
    axes.set_title(f"Held code, extracted gyrator, from {label}")
    axes.set_xlim(0.5, 20)
    axes.set_xticks(TICKS_MHZ, [f"{tick:g}" for tick in TICKS_MHZ])
    axes.minorticks_off()
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    run_note(axes, runs["typ"][0])
    return save(figure, out)


def trim(records, out):
    runs = curve_records(records, "codes")
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (_, rows) in runs.items():
        codes, peaks = column(rows, "code"), column(rows, "peak_mhz")
        line, = axes.plot(codes, peaks, marker="o", markersize=3, label=corner)
        held = column(rows, "held") == 1
        axes.plot(codes[held], peaks[held], "s", markersize=8, markerfacecolor="none", color=line.get_color())
    axes.axhspan(3.76, 4.24, color="0.9", zorder=0, label="peak row, 3.76 to 4.24 MHz")
    axes.set_xlabel("trim code")
    axes.set_ylabel("peak frequency (MHz)")
    axes.set_title("Peak against code at each corner (held code boxed)")
    axes.set_xticks(range(16))
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    run_note(axes, runs["typ"][0])
    return save(figure, out)


def sweep(records, out):
    path = Path(records) / "sweep.md"
    if not path.exists():
        raise Missing(f"{path} (make sweep)")
    rows = [row for row in markdown_rows(path, 6) if row[4] != "failed"]
    if not rows:
        raise Missing(f"{path} holds no corner that ran")
    figure, (by_scale, by_duty) = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for corner in dict.fromkeys(row[0] for row in rows):
        mine = [row for row in rows if row[0] == corner]
        scaled = [(float(row[2]), float(row[5])) for row in mine if row[3] == "50"]
        duties = [(float(row[3]), float(row[5])) for row in mine if row[2] == "1.00"]
        by_scale.plot(*zip(*sorted(scaled)), marker="o", markersize=3, label=corner)
        by_duty.plot(*zip(*sorted(duties)), marker="o", markersize=3, label=corner)
    by_scale.set_xlabel("carrier against nominal")
    by_duty.set_xlabel("duty cycle (%)")
    by_scale.set_ylabel("THD (dBc), model")
    for axes in (by_scale, by_duty):
        axes.grid(True, alpha=0.3)
    by_scale.legend(fontsize=8)
    figure.suptitle("Model THD against carrier amplitude and duty cycle", fontsize=10)
    made_by = re.search(r"made by `([^`]+)`", Path(path).read_text().splitlines()[0])
    figure.text(0.99, 0.01, made_by.group(1) if made_by else "sweep.md names no command", ha="right", va="bottom", fontsize=7, color="0.4")
    return save(figure, out)


def model_picture(records, kind):
    table, picture = Path(records) / f"{kind}.md", Path(records) / f"{kind}.png"
    for path in (table, picture):
        if not path.exists():
            raise Missing(f"{path} (make {kind})")
    if picture.stat().st_size > LARGEST_BYTES:
        raise SystemExit(f"{picture} is over {LARGEST_BYTES} bytes")
    return picture


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's figures from doc/records.")
    parser.add_argument("--records", default=str(ROOT / "doc/records"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    jobs = [
        ("response from x", lambda: response(args.records, out / "response_x.png", "x_db", "x")),
        ("response from the drive", lambda: response(args.records, out / "response_drive.png", "drive_db", "the buffer outputs")),
        ("trim table", lambda: trim(args.records, out / "trim.png")),
        ("THD sweep", lambda: sweep(args.records, out / "sweep.png")),
        *[(words, lambda kind=kind: model_picture(args.records, kind)) for kind, words in MODEL_PICTURES.items()],
    ]
    missing = []
    for name, job in jobs:
        try:
            print(f"{name}: {job()}")
        except (Missing, CollectError) as error:
            missing.append(name)
            print(f"{name}: not drawn, missing {error}")
    if missing:
        print(f"plots: {len(missing)} of {len(jobs)} not drawn ({', '.join(missing)})")
        return 1
    print(f"plots: all {len(jobs)} in place")
    return 0


if __name__ == "__main__":
    sys.exit(main())
