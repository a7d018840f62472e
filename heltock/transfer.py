import sys

import numpy as np

from heltock import RATIO, SAMPLE_RATE

WORD_RATE = SAMPLE_RATE / RATIO
BAND = 1e6
POINTS = (0.3e6, 0.5e6, 0.9e6, 1e6)
ORDERS = {"open loop (sinc² by 50)": 2, "closed loop (sinc³ by 50)": 3}


def comb(hertz, order, ratio=RATIO, rate=SAMPLE_RATE):
    """Magnitude of a sinc^order decimator by ratio, unity at DC."""
    hertz = np.asarray(hertz, dtype=float)
    if order < 1 or ratio < 2:
        raise ValueError("comb: order and ratio must be at least 1 and 2")
    x = np.pi * hertz / rate
    with np.errstate(divide="ignore", invalid="ignore"):
        single = np.where(np.isclose(np.sin(x), 0.0), 1.0, np.sin(ratio * x) / (ratio * np.sin(x)))
    return np.abs(single) ** order


def db(gain):
    return 20 * np.log10(np.maximum(gain, 1e-12))


def image(hertz, rate=WORD_RATE):
    """Nearest input frequency above the band that folds onto hertz."""
    return rate - hertz


def table():
    """Droop at the passband points and the attenuation of each one's image
    about the word rate, for every mode's decimator."""
    rows = []
    for mode, order in ORDERS.items():
        for hertz in POINTS:
            rows.append((mode, hertz, float(db(comb(hertz, order))),
                         image(hertz), float(db(comb(image(hertz), order)))))
    return rows


def plot(png):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    hertz = np.linspace(1e3, 3 * WORD_RATE, 3000)
    figure, axes = plt.subplots(figsize=(6, 4))
    for mode, order in ORDERS.items():
        axes.plot(hertz / 1e6, db(comb(hertz, order)), label=mode)
    axes.axvspan(0, BAND / 1e6, color="C2", alpha=0.1, label="1 MHz band")
    axes.axvspan((WORD_RATE - BAND) / 1e6, (WORD_RATE + BAND) / 1e6, color="C3", alpha=0.1,
                 label="folds onto the band")
    axes.set_ylim(-80, 3)
    axes.set_xlabel("Input frequency (MHz)")
    axes.set_ylabel("Decimator gain (dB)")
    axes.set_title("Decimator transfer, from its equations (heltock.transfer)", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(png, dpi=100)


def main(argv):
    for mode, hertz, droop, folded, rejection in table():
        print(f"{mode}: {hertz / 1e6:.2f} MHz droop {droop:.2f} dB, "
              f"image at {folded / 1e6:.2f} MHz {rejection:.1f} dB")
    if len(argv) > 1:
        plot(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
