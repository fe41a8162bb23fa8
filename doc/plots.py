import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def columns(path, count):
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) < count:
            sys.exit(f"{path}: short line: {line}")
        rows.append([float(value) for value in fields[:count]])
    if not rows:
        sys.exit(f"{path}: no data")
    return rows


def table(path):
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        sys.exit(f"{path}: no rows")
    return rows


def response(run, out):
    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner in CORNERS:
        rows = columns(Path(run) / "spec" / "cal" / corner / "response.txt", 2)
        axis.semilogx([row[0] / 1e3 for row in rows], [row[1] for row in rows], label=corner)
    axis.axvline(500, color="grey", linewidth=0.6)
    axis.axhline(-3, color="grey", linewidth=0.6)
    axis.set_xlim(10, 10e3)
    axis.set_ylim(-60, 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title("calibrated response, transistors, extracted rb_ota", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def search(run, out):
    rows = columns(Path(run) / "spec" / "cal" / "tt" / "search_trace.txt", 4)
    time = [row[0] * 1e6 for row in rows]
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(5.5, 4.0), dpi=100)
    upper.plot(time, [row[1] for row in rows], drawstyle="steps-post")
    upper.set_ylabel("code")
    upper.set_title("search at tt, transistors with rb_cal in d_cosim", fontsize=9)
    upper.grid(True, linewidth=0.3)
    lower.plot(time, [row[3] for row in rows], linewidth=0.7)
    lower.set_ylim(-150, 150)
    lower.set_ylabel("residue (mV)")
    lower.set_xlabel("time, en rising at 0.51 us (us)")
    lower.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)


def harmonic(path, out):
    rows = table(path)
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    axis.plot([float(row["vpp"]) for row in rows], [float(row["hd3_dbc"]) for row in rows], "o-")
    axis.axhline(-44, color="red", linewidth=0.6)
    axis.axhline(-50, color="orange", linewidth=0.6)
    axis.axvline(0.6, color="grey", linewidth=0.6)
    axis.set_xlabel("differential input at 50 kHz (Vpp)")
    axis.set_ylabel("HD3 (dBc)")
    axis.set_title(f"HD3 against amplitude at tt, model, code {rows[0]['code']}", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)


def temperature(path, out):
    rows = table(path)
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    axis.plot([float(row["temp_c"]) for row in rows], [float(row["f0_err_pct"]) for row in rows], "o-")
    for limit in (-6, 6):
        axis.axhline(limit, color="red", linewidth=0.6)
    axis.axvline(27, color="grey", linewidth=0.6)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("f0 error (%)")
    axis.set_title(f"f0 with the code set at 27 C (code {rows[0]['code']}), tt, model", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: plots.py MODEL_RUN HD3_CSV TEMPERATURE_CSV OUT_DIR")
    run, hd3, temp, out = sys.argv[1:]
    out = Path(out)
    response(run, out / "response_corners.png")
    search(run, out / "search_tt.png")
    harmonic(hd3, out / "hd3_amplitude.png")
    temperature(temp, out / "f0_temperature.png")


if __name__ == "__main__":
    main()
