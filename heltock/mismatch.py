import math
import re
import sys
from pathlib import Path

from heltock.waves import MeasureError

FIGURES = ["rejection_db", "input_referred_mv", "rejection_fs_db", "input_referred_fs_mv",
           "shift_ratio_fs"]
LINE = re.compile(r"^(\w+) = (\S+)$")


def read_sample(path):
    """Figures that the psr post script printed for one sample."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            raise MeasureError(f"{path}: unparsed line {line!r}")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise MeasureError(f"{path}: {line!r} is not a number") from error
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return figures


def summarize(folder, corner, count):
    """Every sample's rejection and input-referred error, with mean, sigma and
    rms, and the same steps at +0.36 V."""
    rows = []
    for sample in range(1, count + 1):
        path = Path(folder) / f"{corner}_sample_{sample}" / "post.log"
        rows.append((sample, read_sample(path)))
    errors = [figures["input_referred_mv"] for _, figures in rows]
    mean = sum(errors) / len(errors)
    sigma = math.sqrt(sum((e - mean) ** 2 for e in errors) / (len(errors) - 1))
    rms = math.sqrt(sum(e * e for e in errors) / len(errors))
    full = [figures["input_referred_fs_mv"] for _, figures in rows]

    lines = ["sample rejection_db input_referred_mv rejection_fs_db input_referred_fs_mv "
             "shift_ratio_fs"]
    lines += [f"{sample} {f['rejection_db']:.2f} {f['input_referred_mv']:.3f} "
              f"{f['rejection_fs_db']:.2f} {f['input_referred_fs_mv']:.3f} "
              f"{f['shift_ratio_fs']:.3g}" for sample, f in rows]
    lines.append(f"worst_rejection_db = {min(f['rejection_db'] for _, f in rows):.2f}")
    lines.append(f"mean_error_mv = {mean:.3f}")
    lines.append(f"sigma_error_mv = {sigma:.3f}")
    lines.append(f"rms_error_mv = {rms:.3f}")
    lines.append(f"worst_rejection_fs_db = {min(f['rejection_fs_db'] for _, f in rows):.2f}")
    lines.append(f"rms_error_fs_mv = {math.sqrt(sum(e * e for e in full) / len(full)):.3f}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m heltock.mismatch FOLDER CORNER COUNT OUTPUT", file=sys.stderr)
        return 2
    folder, corner, count, output = argv
    try:
        if not count.isdigit() or int(count) < 2:
            raise MeasureError(f"sample count {count!r} is not a whole number of at least 2")
        text = summarize(folder, corner, int(count))
    except MeasureError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
