"""g_m,eff of both comparators against time from the CLK edge, from the gm_eff bench runs."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "checks"))
import gm_eff  # noqa: E402

LABELS = {
    "te": "TE comparator, (7): $g_{mn} + g_{mp}$",
    "dt": "double-tail comparator, (8): $g_{mp}$, with $g_{mn}$ of M2-3 once on",
}


def draw(folders, out):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for key, folder in folders.items():
        form = gm_eff.FORMS[key]
        time, gm = gm_eff.expression(gm_eff.read_run(folder, form), form)
        shown = time >= -50e-12
        axis.plot(time[shown] * 1e12, gm[shown] * 1e6, label=LABELS[key])
    axis.set_xlabel("time from the CLK edge (ps)")
    axis.set_ylabel("$g_{m,eff}$ (uS)")
    axis.set_ylim(bottom=0)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--te", required=True, help="run folder of the TE comparator")
    parser.add_argument("--dt", required=True, help="run folder of the double-tail comparator")
    parser.add_argument("--out", required=True, help="PNG to write")
    args = parser.parse_args(argv)
    try:
        draw({"te": args.te, "dt": args.dt}, args.out)
    except gm_eff.CheckError as error:
        print(f"doc/plots/gm_eff.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
