"""Summary of the OTA1 mismatch draws: offset spread against its share, and idle current per draw."""

import argparse
import math
import pathlib
import re
import sys

from .waveform import MeasurementError

OFFSET_SHARE_MV = 4.8       # 3 sigma
FIGURES = ("offset_mv", "idle_current_na", "output_cm_mv", "output_cm_drift_mv")


def read_draw(log):
    """The figures of one draw from its ngspice log."""
    text = pathlib.Path(log).read_text(errors="replace")
    found = {}
    for name in FIGURES:
        match = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
        if not match:
            raise MeasurementError(f"{log}: no line '{name} = number'")
        try:
            found[name] = float(match[-1])
        except ValueError:
            raise MeasurementError(f"{log}: {name} = {match[-1]!r} is not a number") from None
    return found


def summary(draws):
    """Mean, sigma and 3 sigma of the offset, the largest offset and idle current, and the draws past the share."""
    if len(draws) < 2:
        raise MeasurementError("a spread needs two draws or more")
    offsets = [draw["offset_mv"] for draw in draws]
    mean = sum(offsets) / len(offsets)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in offsets) / (len(offsets) - 1))
    idle = [draw["idle_current_na"] for draw in draws]
    return {
        "draws": len(draws),
        "offset_mean_mv": mean,
        "offset_sigma_mv": sigma,
        "offset_3sigma_mv": 3 * sigma,
        "offset_largest_mv": max(offsets, key=abs),
        "idle_current_min_na": min(idle),
        "idle_current_max_na": max(idle),
        "draws_past_share": sum(abs(value) > OFFSET_SHARE_MV for value in offsets),
        "output_cm_worst_mv": max((draw["output_cm_mv"] for draw in draws), key=abs),
        "output_cm_drift_worst_mv": max((draw["output_cm_drift_mv"] for draw in draws), key=abs),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="summary of the OTA1 mismatch draws")
    parser.add_argument("folder", help="the bench's run folder, holding one folder a draw")
    parser.add_argument("--csv", required=True, help="where to write the table of draws")
    args = parser.parse_args(argv)
    folders = sorted(pathlib.Path(args.folder).glob("*sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    try:
        if not folders:
            raise MeasurementError(f"{args.folder}: no draws")
        draws = [read_draw(folder / "run.log") for folder in folders]
        result = summary(draws)
    except (MeasurementError, OSError) as error:
        print(f"error: {error}")
        return 1
    with open(args.csv, "w") as handle:
        handle.write("draw," + ",".join(FIGURES) + "\n")
        for folder, draw in zip(folders, draws):
            handle.write(folder.name.rsplit("_", 1)[1] + "," + ",".join(f"{draw[name]:.6g}" for name in FIGURES) + "\n")
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
