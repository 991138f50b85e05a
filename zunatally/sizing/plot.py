"""PDP (normalised to its minimum, beside eq. (7)) and delay against alpha."""
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import analytic, optimum  # noqa: E402

PAPER = (1.2, 1.3)


def _panel(ax_pdp, ax_d, rows, pair, widths, corners, devs, beta):
    styles = ["-", "--", ":", "-."]
    alphas_all = sorted({x["alpha"] for x in rows})
    for ci, c in enumerate(corners):
        for wi, w in enumerate(widths):
            pts = optimum.series(rows, pair, w, c)
            if not pts:
                continue
            a = [x["alpha"] for x in pts]
            m = min(x["pdp"] for x in pts)
            lab = f"sim {c}, Wn {w:.2f}"
            ax_pdp.plot(a, [x["pdp"] / m for x in pts], styles[wi % 4], marker="o", ms=2, color=f"C{ci}", label=lab)
            ax_d.plot(a, [x["delay"] * 1e12 for x in pts], styles[wi % 4], marker="o", ms=2, color=f"C{ci}", label=lab)
    if alphas_all:
        grid = [alphas_all[0] + k * (alphas_all[-1] - alphas_all[0]) / 200 for k in range(201)]
        for ci, c in enumerate(corners):
            if c in devs:
                for form, st in (("line1", (0, (1, 1))), ("printed", (0, (5, 2, 1, 2)))):
                    ax_pdp.plot(grid, analytic.curve(form, grid, devs[c], beta), linestyle=st, color=f"C{ci + 4}",
                                lw=1, label=f"eq. (7) {form}, {c}")
    for ax in (ax_pdp, ax_d):
        ax.axvspan(*PAPER, color="0.85", label="paper 1.2-1.3")
        ax.grid(alpha=0.3)
    ax_pdp.set_ylabel("PDP / min PDP")
    ax_pdp.set_ylim(0.95, 1.6)
    ax_pdp.set_title(pair.replace(":", " / "), fontsize=9)
    ax_d.set_ylabel("delay N1+P2 (ps)")
    ax_d.set_xlabel("alpha = Wp/Wn")


def figure(rows, pairs, widths, corners, devs, beta, path, dpi, size_per=(4.2, 5.0)):
    fig, axes = plt.subplots(2, len(pairs), figsize=(size_per[0] * len(pairs), size_per[1]),
                             squeeze=False, sharex="col")
    for j, p in enumerate(pairs):
        _panel(axes[0][j], axes[1][j], rows, p, widths, corners, devs, beta)
    axes[0][0].legend(fontsize=6, loc="upper right")
    fig.tight_layout()
    fig.savefig(path, dpi=dpi)
    plt.close(fig)
    return path
