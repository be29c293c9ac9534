"""Simulated time and CPU seconds per simulated ns of a bench run, read from the deck's log."""
import os
import re
import sys

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)
SIMULATED = re.compile(r"^sim_time_ns\s*=\s*([0-9.eE+-]+)", re.MULTILINE)


def figures(log, simulated_time=True):
    analysis = ANALYSIS.findall(log)
    if not simulated_time:
        if len(analysis) != 1:
            raise ValueError(f"log holds {len(analysis)} analysis times, one expected")
        return {"cpu_s": float(analysis[0])}
    simulated = SIMULATED.findall(log)
    if len(analysis) != 1 or len(simulated) != 1:
        raise ValueError(f"log holds {len(analysis)} analysis times and {len(simulated)} simulated times, one each expected")
    seconds, nanoseconds = float(analysis[0]), float(simulated[0])
    if nanoseconds <= 0:
        raise ValueError("simulated time is not positive")
    return {"cpu_s": seconds, "cpu_s_per_ns": seconds / nanoseconds}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    small_signal = "--ac" in argv
    names = [name for name in argv if name != "--ac"]
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), names[0] if names else "run.log")
    try:
        with open(path) as handle:
            values = figures(handle.read(), simulated_time=not small_signal)
    except (OSError, ValueError) as error:
        print(f"error: {path}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
