"""The datasheet's curves (doc/plot_*.png), drawn from recorded runs. Generated files: `make plots`
runs this script and rewrites them.

    python3 doc/plots.py RUN STARTUP PTAT

RUN      the run folder of `signoff run signoff/horiref.toml` (build/signoff/horiref after
         `make signoff` or a CI run): total's and trimdac's printed figures at each corner, the
         model bench's .noise spectra
STARTUP  the run folder of `signoff sim sweeps/long.toml startup_wave` (make plots)
PTAT     the run folder of `signoff sim sweeps/crossings.toml ptat` (make plots): IPTAT(T) at
         3.3 V (ptat_temp.txt) and the figures in its run.log at each corner
and doc/records/emi-sweep-tt.txt (`make emi-sweep`). Each PNG's title names its source; the
datasheet names the runs. A missing file or a line that can't be read stops the script.
"""

from __future__ import annotations

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
CORNERS = ["tt", "slow", "fast"]
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
TEMPS = [-40, 0, 27, 85, 125]
SUPPLIES = ["2v7", "3v3", "3v6"]
FIGURE = re.compile(r"^\s*([A-Za-z0-9_]+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def figures(path: Path) -> dict[str, float]:
    if not path.is_file():
        raise SystemExit(f"plots.py: {path} is missing")
    return {m.group(1): float(m.group(2)) for m in FIGURE.finditer(path.read_text())}


def need(values: dict, name: str, where: Path) -> float:
    if name not in values:
        raise SystemExit(f"plots.py: {where} prints no {name}")
    return values[name]


def save(fig, name: str) -> None:
    fig.tight_layout()
    out = DOC / name
    fig.savefig(out, dpi=100)
    plt.close(fig)
    print(f"plots.py: wrote {out}")


def plot_total(run: Path) -> None:
    """Trimmed output (worst of IOUT0..3) over temperature at each corner and supply (bench total)."""
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    for corner in CORNERS:
        log = run / "spec" / "total" / corner / "command.log"
        v = figures(log)
        for vs, style in zip(SUPPLIES, [":", "-", "--"]):
            errs = [need(v, f"err_{'m' if t < 0 else ''}{abs(t)}c_{vs}_pct", log) for t in TEMPS]
            ax.plot(TEMPS, errs, style, marker="o", ms=3, color=COLOURS[corner],
                    label=f"{corner} {vs.replace('v', '.')} V")
    ax.axhline(5.0, color="k", lw=0.8)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("worst |IOUTk / 10 uA - 1| (%)")
    ax.set_title("After a 27 C, 3.3 V trim (bench total, extracted core); limit 5 %", fontsize=9)
    ax.legend(fontsize=6, ncol=3)
    ax.set_ylim(0, 5.5)
    save(fig, "plot_total.png")


def plot_trim(run: Path) -> None:
    """The trim law: IMIR against code, and each code's step (bench trimdac)."""
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for corner in CORNERS:
        log = run / "spec" / "trimdac" / corner / "run.log"
        v = figures(log)
        i = [need(v, f"icode_{k}_ua", log) for k in range(32)]
        a1.plot(range(32), i, marker="o", ms=3, color=COLOURS[corner], label=corner)
        a2.plot(range(1, 32), [100 * (i[k] / i[k - 1] - 1) for k in range(1, 32)], marker="o", ms=3,
                color=COLOURS[corner], label=corner)
    a1.set_ylabel("IMIR (uA)")
    a1.set_title("Trim law of the V-to-I loop (bench trimdac, extracted hr_ea and hr_trim)", fontsize=9)
    a1.legend(fontsize=7)
    a2.axhline(1.8, color="k", lw=0.8)
    a2.axhline(0.8, color="k", lw=0.8)
    a2.set_ylabel("step I(k)/I(k-1) - 1 (%)")
    a2.set_xlabel("code")
    a2.set_ylim(0.6, 2.0)
    save(fig, "plot_trim.png")


def plot_emi(record: Path) -> None:
    """Output shift against the RF frequency at the VDD pin (make emi-sweep, tt)."""
    if not record.is_file():
        raise SystemExit(f"plots.py: {record} is missing (make emi-sweep)")
    points, unfinished = [], []
    for line in record.read_text().splitlines():
        m = re.match(r"^emi tt f_emi=([-+0-9.eE]+)[^:]*: (.*)$", line)
        if m:
            if m.group(2).startswith("did not finish"):     # tools/emi_sweep_collect.py's word
                unfinished.append(float(m.group(1)))
                continue
            s = re.search(r"\bshift_abs_pct=([-+0-9.eE]+)", m.group(2))
            if not s:
                raise SystemExit(f"plots.py: no shift_abs_pct in {record}: {line[:120]}")
            points.append((float(m.group(1)), float(s.group(1))))
    if not points:
        raise SystemExit(f"plots.py: {record} holds no emi run's figures")
    points.sort()
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    ax.loglog([p[0] for p in points], [p[1] for p in points], marker="o", color=COLOURS["tt"])
    ax.axhline(1.0, color="k", lw=0.8)
    ax.axhline(0.3, color="k", lw=0.8, ls="--")
    ax.set_xlabel("RF frequency at the VDD pin (Hz)")
    ax.set_ylabel("worst output shift (%)")
    missing = f"; not finished: {', '.join(f'{f / 1e6:g} MHz' for f in unfinished)}" if unfinished else ""
    ax.set_title(f"300 mV peak at the pin, 3.3 V, tt (make emi-sweep, extracted core){missing}", fontsize=8)
    save(fig, "plot_emi.png")


def plot_startup(folder: Path) -> None:
    """VDD, VTAP and IOUT0 after a 10 us supply ramp (sweeps/long.toml startup_wave)."""
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for corner in CORNERS:
        path = folder / "spec" / "startup_wave" / corner / "startup_wave.txt"
        if not path.is_file():
            raise SystemExit(f"plots.py: {path} is missing")
        rows = [[float(x) for x in line.split()] for line in path.read_text().splitlines() if line.strip()]
        if not rows or any(len(r) != 5 for r in rows):
            raise SystemExit(f"plots.py: {path} is not 5 columns (time, vdd, vbg, vtap, iout0)")
        t = [1e6 * r[0] for r in rows]
        a1.plot(t, [r[1] for r in rows], color=COLOURS[corner], lw=0.8, ls=":")
        a1.plot(t, [r[3] for r in rows], color=COLOURS[corner], label=f"{corner}: VTAP (VDD dotted)")
        a2.plot(t, [1e6 * r[4] for r in rows], color=COLOURS[corner], label=corner)
    a1.set_ylabel("V")
    a1.set_title("Start-up after a 10 us ramp, code 16 (startup_wave, extracted core)", fontsize=9)
    a1.legend(fontsize=7)
    a2.set_ylabel("IOUT0 (uA)")
    a2.set_xlabel("time (us)")
    save(fig, "plot_startup.png")


def raw_spectrum(path: Path) -> tuple[list[float], list[float]]:
    """frequency and onoise_spectrum of an ngspice ascii raw file of .noise."""
    if not path.is_file():
        raise SystemExit(f"plots.py: {path} is missing")
    text = path.read_text()
    head, _, body = text.partition("\nValues:\n")
    n_vars = int(re.search(r"^No\. Variables:\s*(\d+)", head, re.M).group(1))
    n_pts = int(re.search(r"^No\. Points:\s*(\d+)", head, re.M).group(1))
    names = re.findall(r"^\t(\d+)\t(\S+)", head, re.M)
    index = {name: int(i) for i, name in names}
    if "frequency" not in index or "onoise_spectrum" not in index:
        raise SystemExit(f"plots.py: {path} has no frequency or onoise_spectrum")
    tokens = body.split()
    if len(tokens) != n_pts * (n_vars + 1):
        raise SystemExit(f"plots.py: {path} holds {len(tokens)} numbers, not {n_pts} x {n_vars + 1}")
    f, s = [], []
    for p in range(n_pts):
        row = tokens[p * (n_vars + 1) + 1:(p + 1) * (n_vars + 1)]
        f.append(float(row[index["frequency"]]))
        s.append(float(row[index["onoise_spectrum"]]))
    return f, s


def plot_noise(run: Path) -> None:
    """Noise densities of the three blocks of the model's eq. 3 (bench model, .noise)."""
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(7.2, 3.4))
    for corner in CORNERS:
        folder = run / "spec" / "model" / corner
        f, s = raw_spectrum(folder / "model_noise_bg_nom.raw")
        a1.loglog(f, s, marker="o", ms=3, color=COLOURS[corner], label=corner)
        f, s = raw_spectrum(folder / "model_noise_vi_nom.raw")
        a2.loglog(f, s, marker="o", ms=3, color=COLOURS[corner], label=f"{corner} loop (IMIR)")
        f, s = raw_spectrum(folder / "model_noise_dist_nom.raw")
        a2.loglog(f, s, marker="s", ms=3, ls="--", color=COLOURS[corner], label=f"{corner} hr_dist (IOUT0)")
    a1.set_xlabel("Hz")
    a1.set_ylabel("VTAP noise (V/rtHz)")
    a1.set_title("hr_bandgap (bench model)", fontsize=9)
    a1.legend(fontsize=7)
    a2.set_xlabel("Hz")
    a2.set_ylabel("current noise (A/rtHz)")
    a2.set_title("V-to-I loop and distribution", fontsize=9)
    a2.legend(fontsize=6)
    save(fig, "plot_noise.png")


IPTAT_NOMINAL_UA = 10.0      # architecture rev 4, Modes: 10 uA +-20 % at 27 C, 3.3 V
IPTAT_WINDOW = 0.20
IPTAT_SLOPE_PPM = 3333.0     # 1/300 K, the Modes table's target (+-15 %)


def iptat_curve(path: Path) -> tuple[list[float], list[float]]:
    """Temperature (C) and IPTAT (uA) from benches/ptat.sp's wrdata file (temperature, ampere)."""
    if not path.is_file():
        raise SystemExit(f"plots.py: {path} is missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != 166 or any(len(r) != 2 for r in rows):
        raise SystemExit(f"plots.py: {path} is not 166 lines of 2 columns (temperature -40..125 C, IPTAT)")
    t = [float(r[0]) for r in rows]
    if [round(x) for x in t] != list(range(-40, 126)):
        raise SystemExit(f"plots.py: {path} is not a 1 K sweep from -40 to 125 C")
    return t, [1e6 * float(r[1]) for r in rows]


def plot_iptat(folder: Path) -> None:
    """IPTAT over temperature at 3.3 V at each corner (sweeps/crossings.toml, bench ptat)."""
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    for corner in CORNERS:
        run = folder / "spec" / "ptat" / corner
        t, i = iptat_curve(run / "ptat_temp.txt")
        v = figures(run / "run.log")
        i27 = need(v, "iptat_ua", run / "run.log")
        if abs(i[67] - i27) > 1e-3 * i27:        # index 67 is 27 C; the op and the sweep agree
            raise SystemExit(f"plots.py: {run} sweep reads {i[67]:.4g} uA at 27 C, its op {i27:.4g} uA")
        slope = need(v, "slope_ppm_per_k", run / "run.log")
        ax.plot(t, i, color=COLOURS[corner], label=f"{corner}: {i27:.2f} uA, {slope:.0f} ppm/K at 27 C")
    tt = [-40.0, 125.0]
    ax.plot(tt, [IPTAT_NOMINAL_UA * (1 + 1e-6 * IPTAT_SLOPE_PPM * (x - 27)) for x in tt], "k--", lw=0.8,
            label="target: 10 uA at 27 C, 3333 ppm/K")
    ax.errorbar([27], [IPTAT_NOMINAL_UA], yerr=[[IPTAT_WINDOW * IPTAT_NOMINAL_UA]] * 2, color="k",
                capsize=6, lw=1.2, fmt="none", label="10 uA +-20 % at 27 C")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("IPTAT (uA)")
    ax.set_title("IPTAT at 3.3 V, not trimmed (bench ptat, sweeps/crossings.toml, extracted core)",
                 fontsize=9)
    ax.legend(fontsize=7)
    save(fig, "plot_iptat.png")


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    run, startup, ptat = Path(argv[0]), Path(argv[1]), Path(argv[2])
    plot_total(run)
    plot_trim(run)
    plot_noise(run)
    plot_startup(startup)
    plot_iptat(ptat)
    plot_emi(DOC / "records" / "emi-sweep-tt.txt")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
